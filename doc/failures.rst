Design failures
===============

Each entry gives what failed, why, and what was changed. Attempts at a limit that is
still missed are recorded under that limit.

Replica ratio broken by folded devices
--------------------------------------

The boost replicas in bagwin_bias were first drawn as W=8 nf=4 against W=2 unit
devices. The folded devices carried 4.56 uA (nfet) and 3.40 uA (pfet) in place of
4.0 uA, so vbp sat 24 mV off while boost was high. The replicas are now repeated W=2
units, which hold the ratio.

Charge kicked onto the bias lines when boost ends
-------------------------------------------------

The boost devices were first switched at their drains with their gates on vbn and
vbp, so their channel charge landed on the lines when boost fell. vbn stepped by 21 mV
and the bias settled in 0.62 us at tt. The boost now drives the separate replica
nodes rep and xp, joined to the lines by minimum switches that carry no DC current,
and settling is 0.41 us at tt.

Squarer threshold too high
--------------------------

With one long pfet as the weak side, the squarer tripped at 0.50 to 0.52 V. A
12/0.5 nfet against two 0.42/8 pfets in series brings it to 0.454 V at tt. A single
pfet of L = 24 um has no model bin in the kit.

Kit unit devices carry less than their ratio
--------------------------------------------

A pfet_01v8 W=4 L=1 at vbp gives 1.55 uA at tt, not the 2.0 uA that its ratio to the
W=2 L=1 diode suggests, because narrow devices lose width. The OTA tail is two W=2 L=1
devices in parallel, which give 2.0 uA.

Power-down current not read
---------------------------

After power-down each vb floats up through its Mb and vh creeps up too, so the VDDA
current falls as about 1/t (about 250 nA us, eight times the estimate of the review).
Two 1.5 us windows starting 5 us after entry read 45 and 38 nA, outside the 10 %
agreement, so the system bench gave no figure. The reading now starts 8 us after entry
with two 0.5 us windows, and the run is 14 us long. The figure is the larger window.

Bias bench probe tied to device names
-------------------------------------

The bias bench reads one OTA tail current by device name, and it failed when the tail
was split into two devices. It now sums both. A rename makes the bench print no
t_settle_us, so the row fails rather than passing unread.

Reset missed at time zero in the testbench
------------------------------------------

In Icarus an asynchronous clear acts only on an edge, so a reset set by a declaration
at time zero left done unknown in the sequencer testbench. The testbench now drives
rst_n and pu from unknown to 0 at 5 ns. This was a fault of the testbench, not of the
RTL.

Offset sweep slow to converge
-----------------------------

The offset sweep first took 2.5 minutes a run, because the flip-flop loads on the hot
outputs forced gmin stepping at every one of the 321 points. With itl2 = 1000 each
point converges directly and a run takes about 10 s.

Decision time over its budget at ss_cold
----------------------------------------

The plan budgets 1.0 us for the decision at the worst corner. With the OTA sized for
offset, the decide bench reads 1.09 us at ss_cold with a 1.4 V winner, inside the
1.4 us window and the 1.5 us limit but 9 % over the budget. The runner-up falls on
Gm times 25 mV into the compensation capacitor plus about 130 fF of squarer and Mf
gate, so the time follows the total load on g. Smaller nfet mirrors (1/4) gave
0.95 us at 4.6 mV of offset per cell, longer ones (1/6) 1.09 to 1.31 us at 3.6 mV.
We kept 1/5 mirrors (3.96 mV in a 300-sample two-cell run). A lighter squarer input
or more vcom sink current are the next steps.

Offset above its budget
-----------------------

The kit's mismatch models give about 1.5 to 2 times the A_VT figures of the plan's
budget. Per cell at the input, the nfet mirrors gave 2.8 mV at 1/4, the pfet mirror
3.0 mV at 2/2, the pair 2.6 mV and the buffer 2.2 mV with one W=1 L=4 sink, 5.4 mV in
all against the 3.3 mV budget. The mirrors are now longer (nfet 1/5, pfet 2/2.5), and
the buffer sink is two W=1 L=4 devices in series, which brings the buffer to 1.4 mV.
The offset bench reads 4.48 mV against the 6 mV limit. The stacked sinks put vbn at
about 0.63 pF, over the 0.5 pF guide, and the bias still settles in 0.57 us.

Loop margin against decision time
---------------------------------

With an output mirror ratio of 1 (OTA at 4 uA) the best sizing gave 56 degrees of
margin but 1.20 us at ss_cold. The OTA now uses a ratio of 2 with the full 2 uA tail,
5 uA in the winner and 2 uA in each loser, and a 50 kohm res_high_po in series with a
15 x 15 um MIM capacitor. The series zero near 7 MHz cancels the lowest mirror pole,
so the loop keeps 55 to 66 degrees at every corner.

Kit width binning against the bias convention
---------------------------------------------

With the drawn bias, an nfet W=1 L=4 at vbn sinks 0.42 uA, not 0.5 uA, and a pfet W=4
L=1 at vbp sources 1.54 uA, not 2 uA. The tail is built from two W=2 L=1 pfets, which
match the bias diode and give 2.0 uA.

OTAs fighting their clamps before compete
-----------------------------------------

With compete low each g was clamped to VSSA while its OTA, biased and seeing vcom at
VSSA below its vb, pushed its whole output current into the clamp. The core drew
61.6 uA from power-up to compete at tt and 67 uA through sample and hold. dp and dn
are now held at VSSA and pm at VDDA while compete is low (Mdph, Mdnh, Mpmh), so the
tail current flows through the pair into the holds and neither output device conducts.
The clamp on g stays, and fights nothing.

Power-down current read on a decay
----------------------------------

vh, vb, vcom and the mirror and replica nodes floated in power-down, and the current
fell as 1/t for tens of us. Every node is now held: the sampling gates stay closed
(s is sample or pu_b), the mirror nodes are held by the compete holds, and the boost
replica node xp is held at VDDA while boost is low. vb and vcom were first held at
VDDA, and the tail was left free. Each of these failed in turn, as the entries below
say, and all three are now held at VSSA.

vb kicked above VDDA at power-up on the drawn array
---------------------------------------------------

With vb held at VDDA in power-down, the pair was off when its tail current turned on,
and the tail node, rising by about 1 V, lifted vb through the pair's gate-to-well
capacitance to 2.2 V. Only the 0.17 uA buffer sink could bring vb down, so at
ss_cold on the extracted array vb was still at 0.94 V when compete began. It then fell
during compete and pulled the held vh down by 53 mV through the gate of Mb. Decisions
took 1.07 us (vwin 0.9) and 1.32 us (vwin 1.4) at ss_cold, and at ss, 70 C, 1.7 V the
array failed to decide. The schematic hid this, because its smaller parasitics moved
the kick earlier. vb is now held at VSSA with a switch that opens the drain of Mb
(Mbd, Mvbl), so the pair is on when its tail turns on and vb rises through Mb to its
level from below. After this change the extracted array decided in 0.64 and 1.16 us
at ss_cold.

Tail and vcom left to move in power-down
----------------------------------------

With vb held at VSSA, the OTA tail node was the last one left floating. It discharged
through the pair, and its fall reached vcom, held at VDDA, through the gate of Minn, so
the supply current still fell as 1/t (12.5 nA 5 us after entry and 7.1 nA at 9 us at
ff_hot on the extracted array). Mtailh now holds the tail, and with it the pair's well,
at VSSA in power-down.

vcom, held at VDDA in power-down, then had to fall 1.7 V through the vcom sinks after
power-up, and its fall through the OTA tails kept vbp 1 % high until 0.8 us after boost,
so the bias bench settled in 1.013 us at ss_cold against its 1.0 us row. vcom is now
held at VSSA (Mvch), where it waits for compete anyway. Mf then sees no gate drive and
no drain-source voltage change at power-up, and the bias settles in 0.64 us at ss_cold.
On the extracted array at ff_hot the macro draws 1.09 nA 1.8 us after entry and 0.93 nA
at 7.8 us, of which the array is a steady 0.84 nA.

Tail headroom against decision time
-----------------------------------

A tail of two 4/0.5 units brought its saturation voltage from 116 to 70 mV at ss_cold,
but with the compete holds the decision at ss_cold with vwin 1.4 rose from 1.09 to
1.21 us. The short tail loses current as its Vsd falls (0.78 uA a unit at 0.15 V
against 0.85 uA at 0.56 V), and the mirrors now start from their rails. The tail is
three units (3 uA), which gives 0.89 us on the schematic. The faster OTA left 48 deg of
margin at ff_hot, so the series resistor went from 50 to 40 kohm and each cell's share
of the vcom sink from 1/4 to 2/4, which raised the vcom pole and gave 56 deg.

Decision slowed by the drawn wiring
-----------------------------------

The first drawn array put 377 fF on vcom (a full-length 0.8 um strap on metal2 crossed
by the supply straps) and 40 to 75 fF on each OTA's tail, dp, dn, pm and g, because
every finger is drawn as its own device with long straps to the channels. vcom moved
to a 0.4 um metal4 strap and now carries 230 fF. The OTA's inner nodes did not get
smaller. Loading the schematic with the same capacitances slows the decision at
ss_cold with vwin 1.4 from 0.88 to 1.00 us, and the extracted array takes longer
still (doc/runs.rst). Shorter local wiring with shared diffusion in the OTA is the next
step.

Offset sweep slow to converge, again
------------------------------------

Every point of the offset sweep needs gmin stepping (37 in a run of three sweeps), and
a run took 4 minutes with the machine loaded. The sweep was replaced by a bisection of
the step over +-40 mV in ten operating points, followed by a two-point sweep across
the last bracket, which the measurement reads. A run takes about a minute, and the
trip agreed with the three-sweep method within 0.05 mV.

Bias bench probing devices by name
----------------------------------

The bias bench read one OTA tail through device names, which the extracted array does
not keep, and it summed two tail units where there are now three. It now reads a ninth
OTA built from the leaf, whose supply current is the tail current and whose inputs sit
at a fixed buffer level, so only the bias lines move it.

Decision at the slow hot crossing over its 1.2 us bound
-------------------------------------------------------

The first circuit's slowest decision was at ss, 70 C, 1.7 V with high resistors and
capacitors and a 1.4 V winner, and the project bounds it at 1.2 us on the extracted
array. The limit of 1.5 us is met. The bound is still missed after three attempts,
each a ``make crossings`` run on the extracted array:

1. The drawn array with vcom on its metal4 strap and vb held at VDDA in power-down
   (commit b376822): no one-hot result within the window.
2. vb held at VSSA with the drain of Mb opened (commit 1185380): 1.178 us, met.
3. The tail and vcom held at VSSA in power-down, which the power-down current and the
   bias bench needed (commits 222f64b and 706a03a): 1.230 us, missed by 30 ns. The
   array is also wider (79.3 um a cell against 76.5 um), which lengthens every shared
   line.

The decision there is set by the slide of the losers after every g has risen at the
start of compete, and by the drawn wiring on the OTA's inner nodes, which the schematic
does not have. The case stood in signoff/pending until the circuit that presets g and
starts the OTA at compete (below): ``make crossings`` then gave 0.744 us there, and the
case left the list.

Flow metrics with one slack for all corners
-------------------------------------------

The stock flow's metrics keep one worst setup and one worst hold slack over both
corners, and this OpenROAD's ``report_worst_slack`` takes no corner. A hook after the
final report (flow/corner_report.tcl) now writes ``report_checks -corner`` for each
corner and check, and flow/figures.py reads that file.

Output delay charged against the pu path bound
----------------------------------------------

``set_max_delay`` to an output port has the port's output delay subtracted, so the first
10 ns bound on pu to the analog controls gave -10.37 ns of slack. That path's bound now
adds the 20 ns output delay back, which leaves 10 ns inside the block.

Asynchronous inputs without an input delay
------------------------------------------

The flow's ``check_setup`` warned that rst_n and pu had no input delay. Both now get a
zero input delay on clk, and the path bound and the hold false path decide their timing.

Sequencer bench too slow
------------------------

The first run of the sequencer bench took 6 minutes, because XSPICE forces trtol to 1
and the eight kit flip-flops of the hot loads dominate each step. ``set xtrtol=7``, a
10 ns step limit and the cases split over two decks bring it to 74 s, with reltol kept
at 1e-4.

Last check outside the waveform
-------------------------------

The first sequencer run stopped at its last check time, which rounding then put past
the end of the waveform. The run now goes on one clock period after the last check.

Missing co-simulation image passed without an error
---------------------------------------------------

With no bagwin_seq.vvp, d_cosim only warns that it cannot open its input and that the
input counts differ, and ngspice exits 0. The sequencer bench now checks that the image
exists and treats those lines as a failed run.

Model deciding 26 % early with a static squarer
-----------------------------------------------

With the squarer as a static threshold, the model decided in 0.702 us against the
transistors' 0.947 us at tt. The squarer's weak pull-up lets hot fall about 140 ns after
a slowly sliding g crosses 0.457 V. The squarer's first stage is now a node of its own,
with its capacitance fitted on a falling ramp of g, and the error fell to 10.7 %.

OTA start slower in the array than in one cell
----------------------------------------------

The OTA reached its full current 64 ns after compete in a lone cell but about 110 ns in
the array, because cmp couples 30 fF into vbp at compete and cuts every tail current for
a while. The start bench now keeps the shared lines' couplings and loads them with
seven more OTAs and followers. The start reads 113 ns, and the model decides in
0.915 us against 0.947 us (3.3 %).

Follower device fitted with one slope factor
--------------------------------------------

An EKV fit of Mf with one slope factor missed its current by 24 % rms, because its
source (vcom) moves its bulk term. The source now has its own weight (mf_body 1.19
against a slope factor of 1.37), and the fit is within 6 % rms.

Block sweeps needing gmin stepping
----------------------------------

The model's DC sweeps needed gmin stepping at nearly every point (95 s), because vb was
joined to the OTA's input. The OTA input is now held at the buffer's level by its own
source, which is exact at DC, and the sweeps take 12 s.

Gate resistance from a step ill-conditioned
-------------------------------------------

The sampling gate's resistance read from a step through 10 kohm swung from 861 to 109
ohm with the time step. It is now read from a DC sweep across the open gate (2.78 kohm
at 1.15 V).

Hold capacitance rising with frequency
--------------------------------------

The capacitance at vh rose from 217 to 241 fF above 3 MHz, because the buffer's gate is
bootstrapped at low frequency. Capacitances are now read below 1 MHz.

Co-simulation image not found from a folder with capitals
---------------------------------------------------------

The sequencer bench wrote the absolute path of bagwin_seq.vvp into its deck, and ngspice
lowercased it, so d_cosim could not open the image when the checkout's path had
capitals, as in CI's clone. The bench now copies the image into each run folder and
names it there.

Loop margin read without the OTA's inner wiring
-----------------------------------------------

The loop bench loaded the winner with the drawn wiring of vcom, the bias lines, g and vb,
but not of the OTA's inner nets. With every inner net loaded from the extraction, the
first circuit's margin at ff_hot with a 1.4 V winner fell from 55.7 to 48.2 degrees,
still above the 45 degree limit. The bench now reads every inner net of the leaf OTA from
the extraction and gives no figure when one is missing, so a new inner net must be
labelled in the layout.

Offset over the project's 4 mV
------------------------------

The first circuit's offset row read 5.36 mV. The offset budget (``make offset-budget``)
gave 3.75 mV per cell at the input, 4.42 mV on the bench: the input pair 2.26 mV, the
nfet mirrors 1.81 mV, the pfet mirror 1.87 mV and the buffer with its sink 1.48 mV. The
pair is now 100/0.5 (1.43 mV), the pfet branch runs at twice the pair current through two
1/5 mirror units and two 2/2.5 diode units (1.47 mV), Mb is 3/10 and its sink two 1/6 in
series (1.04 mV), and the budget reads 2.81 mV per cell, 3.31 mV on the bench. Longer
mirrors (nfet 1/6 or 1.5/7.5, pfet 2/3) lowered the budget by 0.1 to 0.6 mV more but cost
2 to 9 degrees of margin at ff_hot and up to 60 ns of decision at ss_cold, so they were
not taken. Mirror degeneration was not tried, because it halves the mirror poles and
takes the output pfet's headroom.

OTA start and the rise of every g
---------------------------------

In the first circuit the OTA's mirror nodes were held at the rails until compete, so each
OTA waited about 113 ns before its current reached g, and since vcom started at VSSA
every g then rose to about 1.35 V, overshot, and the runner-up slid down from there. The
decision took 0.947 us at tt and 1.218 us at ss_cold with a 1.4 V winner. Now a
transmission gate presets each g to its own score while the gates sample, and two
enables open the OTA's output off compete, so the mirrors keep their operating point and
no output device fights a clamp. The holds of dp, dn and pm act in power-down only.

Preset of g through a pfet alone
--------------------------------

A preset through pfets alone, first three in series gated by s_b, pu_b and cmp, then one
with its well on vin, left g near VSSA for a 0.9 V score at ss_cold on the schematic, and
short of its score below about 1.2 V, because the pfet's threshold there is close to the
score. The preset gate is now a transmission gate from the pin side, with its own
control pre_b from bagwin_ctrl (sample, powered, not compete) and a local inverter for
the nfet. It reaches every score of the staggered case at every corner.

Held score pulled down by the buffer's late settling
----------------------------------------------------

With the wider pair and the smaller buffer sink, vb of every cell was kicked up to about
1.3 V when the tails turned on near the end of boost, and the 0.15 uA sink had not
brought it back to its level by the end of sampling. vb went on falling during hold and
compete, and Mb's gate capacitance took vh down with it: at ss_cold a 1.4 V score was
held at 1.349 V 1.35 us into compete, 50 mV low, and g_minus_vin read -29 mV. vb is now
held at VSSA with the drain of Mb opened while the bias boosts, through a new line hold
from bagwin_ctrl (power-down or boost), so it rises through Mb to its level after the
tails are on. g_minus_vin then reads +22 mV at ss_cold.

Squarer slow on the drawn array
-------------------------------

In the first circuit the squarer's first stage was pulled up only by two long pfets with
their gates on g, about 0.17 uA at the trip, into g_b's 28 fF of drawn wiring, so hot
fell 156 ns after g crossed 0.45 V at tt on the extracted array. The first stage now also
has a steady 0.14 uA pull-up from vbp, the output inverter trips at a lower g_b, and
g_b's wiring is 18 fF. Stronger pull-ups (0.5/0.5 and 1/0.5 at vbp) gave 60 to 100 ns
faster decisions, but they raise the trip to 0.50 to 0.52 V at tt, away from the
specification's 0.45 V, so the trip was kept at 0.48 V (0.51 V at ss_cold, 0.44 V at
ff_hot).

Inner wiring of the wider cell
------------------------------

The new devices made the rows 93 um long. With the link columns spread evenly over the
cell, each net's tracks ran to a column far from its devices: 159 fF on the tail, 88 fF on
g and 78 fF on g_b in cell 3. Each column now stands as near as it can to the middle of
its net's terminals, clear of the bottom devices' metal3, and the rows group each
block's devices. Cell 3 then carries 149 fF on the tail (most of it the pair's well),
68 fF on dp, 49 fF on dn, 31 fF on pm, 51 fF on g and 18 fF on g_b.

Latch-up distance and well spacing in the wider cell
----------------------------------------------------

Magic's DRC found the middle fingers of the 22-finger pair more than 15 um from a well
tap (LU.3), and the pair's well 0.8 um from the next cell's well (nwell.2a). The pair now
has a tap with a dummy on each side at its centre, which keeps its pattern symmetric, and
the cell pitch leaves 1.75 um between the wells.

Offset runs slow on the larger extraction
-----------------------------------------

Every operating point of the offset bench needs gmin stepping, and on the new extraction
a run of twelve took 262 s on average with seven runs at once. The bench now brackets the
trip over +-20 mV in seven points and writes the bracket's ends itself, and direct Newton
gives up after 15 iterations. Six samples gave the same figures to the last digit, and a
run takes about 130 s.

Model on the new circuit
------------------------

With its old equations fitted to the new circuit, the model decided in 0.720 us against
the transistors' 0.560 us at tt (28.6 %), because it waited for the OTA's start and
clamped g until compete. The model now presets g through a fitted resistance while the
gates sample, clamps g in power-down only, drives g from compete on, and pulls the
squarer's first stage up with the measured load current. The error is 1.26 %.

Bias lines kicked by the buffers' release
-----------------------------------------

With the hold line, all eight buffers are released together when boost ends. With Mbd
at 2/0.5, every Mb drew its full current at once while its vb rose from VSSA, and the
step coupled through the sinks' gates into vbn. The bias bench then settled in 1.231 us
at ss_cold against its 1.0 us row, with the tail probe held as in power-down (below).
Mbd is now a slow pfet, 0.42/11, so each vb rises over a few hundred nanoseconds. A run
of lengths at ss_cold gave 1.107 us at L 5, 1.081 us at L 6, 0.842 us at L 11 and
0.890 us at L 14, where vb then rises late.

The bias bench's tail probe, a ninth OTA from the leaf, first ran on the array's
controls and was read at its VDDA pin. That pin then carries the pfet branch as well as
the tail, and with the output enables open until compete the branch settles slowly: the
bench read 2.999 us at ss_cold. The probe's holds are now driven as in power-down, so its
tail current flows through the tail hold into the probe's VSSA pin, where the bench reads
it.

Bias lines coupled to the controls in the channels
--------------------------------------------------

With the new control lines in the track order, hold ran beside vbn (90 fF of coupling
over the array) and enable beside vbp (45 fF). enable's rise at power-up lifted vbp
0.2 V above VDDA, and at ss, 70 C, 1.7 V with high resistors and capacitors the tails
then turned on about 0.3 us late, after vb was released, and kicked every vb up. vb fell
back through its 0.15 uA sink, and the tails' drains dragged vbp along, so the bias
bench settled in 1.185 us at that crossing against its 1.0 us row. Mbd at L 7, 8 and 9
(1.43, 1.38 and 1.31 us there) and a sink of two 2/6 (1.10 us) did not help. In the gate
channels each bias line now takes the far side behind its supply track. The coupling
fell to 6.5 fF (hold to vbn) and 5.4 fF (enable to vbp), and the bench settles in 0.90 us
at that crossing and in at most 0.91 us at every corner and crossing.

Stretch rows decision_time_fast and resolution_15mv
----------------------------------------------------

Both stretch rows stay missed. In the CI run of commit 6f68ce0 the decision at tt took
0.564 us against 0.3 us, and the 15 mV run was right in 29 of 30 samples. Sample 19 gave
the right code 1.432 us after compete, 32 ns after the window closed. Without mismatch a
15 mV step decides in 1.066 us (vwin 1.4), so the offsets of that sample narrow its
separation. The runner-up then slides down through the squarer's threshold at a rate
set by the OTA's current at that small difference into the compensation and g's own
capacitance. A 0.3 us decision would need about twice that current per unit of
capacitance, and the loop's margin already limits the capacitance. Each attempt below
was a variant of the array rebuilt and extracted, run through the loop bench (every
corner for the first, ff_hot and tt for the others) and the decide bench at tt with the
stretch row's 30 samples.

1. Ccomp 12 by 12 um in place of 15 by 15 (about 0.64 times the capacitance): 0.439 us
   at tt and all 30 samples of the 15 mV run right, the slowest at 1.123 us, but the
   loop margin fell to 36.3 degrees at ff_hot with a 1.4 V winner, below the 45 degree
   limit. Not taken.
2. The squarer's steady pull-up Mload at 0.42/0.5 in place of 0.42/1, which raises its
   threshold: 0.519 us at tt with the margin unchanged (50.8 degrees at ff_hot), but the
   15 mV run was again right in 29 of 30 samples. Sample 19 now decided in 0.835 us, and
   sample 24 gave its code only 2.068 us after compete. Not taken, because it moves the
   threshold further from the specification's 0.45 V and gains no sample.
3. The three tail units at 5.3/0.5 in place of 4/0.5, a third more tail current:
   0.483 us at tt, and the 22 samples of the 15 mV run that finished were all right,
   the slowest at 1.128 us (samples 23 to 30 ran out of time on the shared machine and
   gave no figure). The margin fell to 47.7 degrees at ff_hot, under the 50 degree aim,
   and the system bench at tt read 65.9 uA in compete, over the project's 60 uA
   phase_current row. Not taken.

The compensation sets both rows: a smaller capacitor resolves every sample but takes
the loop's margin at ff_hot below its limit, and more tail current takes the supply
current over its bound. Higher mirror poles (shorter mirror devices, at a cost in
offset) or another compensation would be needed first, and the loop bench on the drawn
wiring is the judge of either.

Active current of a tie of eight
--------------------------------

With eight equal scores the decide bench on the extracted array of commit b178705 read
65.23, 63.85 and 62.28 uA at tt over the powered interval (vwin 0.9, 1.15 and 1.4 V)
against the specification's 60 uA, and the crowd of seven 30 mV under the winner 60.63
and 57.88 uA (vwin 0.9 and 1.4 V). Every OTA tail turned on with the bias in boost and
drew its full current through boost, settle and sampling, although the OTA drives g only
from compete on. The tail is three 4/0.5 units, and the attempts below switch some of
them out until a later phase. The first four were run on the schematic (bias, ctrl and
array from their leaves, tt, the decide bench's tie at 0.9 V and staggered scores at 0.9
and 1.4 V for the decision), with an ideal control standing in for a new arm signal; the
decisions before any change were 0.2187 and 0.4707 us on that schematic.

1. All three units off until the start of sampling: the tie read 60.3 uA, barely under
   the limit, and the decision slowed to 0.2445 and 0.5139 us (9 to 12 %). The tails'
   turn-on lifted every tail node by about 0.7 V, the pair's gate capacitance kicked
   each vb up, and the buffer's 0.17 uA sink was too slow to pull it back, so vh lost
   113 mV by compete. Not taken: it takes most of model_decision's room.
2. All three off until hold: 45.6 uA, but the decision took 0.657 and 0.994 us. Not
   taken.
3. One unit kept on, the other two joined at compete: 55.7 uA, but the decision rose 4
   to 5 % (0.2306 and 0.4896 us), again against model_decision. Not taken. A fourth
   small unit (W = 1) kept on beside it raised the compete current and was dropped.
4. One unit kept on, the other two joined at the start of sampling: 59.9 uA with the
   decision unchanged; joined when sampling ends: 56.7 uA with the decision unchanged
   (0.2135 and 0.4695 us). The latter was built: Mtail1 and Mtail2 of bagwin_ota drain
   into tsrc, joined to the tail by two 2/0.15 pfets, Mtsw0 at s (low once sampling
   ends) and Mtsw1 at cmp_b (the offset bench samples and competes at once). No new pin
   or control is needed.
5. On the extracted array that design read 57.15 uA for the tie at 0.9 V, and every
   decide row held, but the bias bench settled in 1.0027 us at ss_cold against its
   1.0 us row (0.877 us before). With a third of their tail, the eight tail nodes climb
   from about 0.42 V (vb held at VSSA through boost) to about 1.49 V over 0.5 us after
   boost, three times slower than before, and the switched-out units sit in deep
   triode on vbp; vbp was still 1.6 mV low at 1.9 us. Forcing the switches on gave
   0.876 us, so the switched tails set the figure. Moving the switches to the units'
   sources (off units in cut-off) read 1.035 us, because their drains then load the
   tail node. Not taken as it stood.
6. The vbp diode doubled (Mln1 and Mdp1 beside Mln and Mdp, 2 uA), which halves the
   line's impedance against the tails' coupling: the bias bench settles in 0.945 us at
   ss_cold, and the tie at 0.9 V reads 57.93 uA. But the system bench then read 60.78 uA
   over the 0.1 us of hold at tt against the 60 uA of phase_current (56.12 uA before).
   Both switched units joining at once step every OTA from a third to its full current
   at the start of hold, and the mirror nodes charge inside that short phase: the
   current table gave 23.80 uA in the tails and 10.87 uA in the pm branches over hold,
   against 22.47 and 8.88 uA before, and the bias's second leg adds 1.15 uA. Not taken
   as it stood.
7. Both units joined at compete (Mtsw0 at cmp_b), with the vbp leg of attempt 6: hold
   36.19 uA and compete 57.70 uA for the staggered scores, the tie at 1.15 V 55.98 uA,
   but the decision at tt took 0.3025 and 0.5827 us (vwin 0.9 and 1.4), and the model,
   whose OTA has its full current from compete on, missed the transistors by 5.45 %.
   Not taken: the decision loses 3 % against the circuit before the change, and the
   model no longer describes the OTA's start.
8. Mtail1 joined at hold by Mtsw0 (at s) and Mtail2 at compete by a third switch, Mtsw2
   (at cmp_b), Mtsw1 still joining Mtail1 in compete for the offset bench, with the vbp
   leg of attempt 6. The current table at tt and 1.15 V reads 47.56 uA over hold and
   57.85 uA over compete for the staggered scores, and 56.44 uA over the powered
   interval for the tie; the decision at tt takes 0.2998 and 0.5717 us, and the model
   decides in 0.5583 us, 2.33 % from the transistors. This is the design taken; its
   figures on every row are in doc/runs.rst.

The standing currents outside the OTAs, the plan's second lever, were read from the
current table and left as they are: over the powered interval of the staggered case at
tt the buffer sinks draw 1.44 uA, the squarers 0.89 uA and the bias 3.71 uA, and each
sets a met row (the buffer's share of the offset, the squarer's threshold, bias_settle).
The OTA's tail and output ratio, the third lever, were not touched, so the OTA's full
current in compete, which model_decision bounds, is the one from before.

Plots target and the score-pattern rows
---------------------------------------

``make plots`` runs the decide bench at tt over seven separations and lets signoff
choose the points. Once the rows active_current_tie and active_current_crowd gave the
bench a pattern parameter, signoff also ran each separation as a tie of eight and as a
crowd, and doc/plots.py stopped at the tie's folders with "no single highest score". The
target now sets pattern=0, the staggered scores that the plots show.

Compact cell: a losing cell's input lifted by g_b
-------------------------------------------------

The first compact cell (four rows with shared channels, 490.2 by 97.1 um for the array)
passed DRC and LVS, but on the decide bench at tt with a 0.9 V winner the runner-up's g
slid to 0.28 V and then climbed back to 0.47 V, just under the squarer's threshold, and
stayed there. Its vb sat about 20 mV high in compete, which cancels most of the 30 mV
separation after the buffer's gain of 0.83, so its OTA ran near balance: compete drew
64.8 uA against 59.3 uA, phase_current read 62.9 uA at tt against its 60 uA, and
resolution_15mv was right in 19 of 30 samples. The held node vh and the buffer output
vb ran beside g_b, which swings from 0 to 1.8 V when a cell loses: in cell 1, vh to g_b
was 5.44 fF and vb to g_b 3.11 fF, against 0.37 and 0.07 fF in the long cell. vh has
nothing driving it and vb only its 0.17 uA sink, so the charge stays. With those 16
capacitors taken out of the extracted deck, the runner-up's vh stayed at 0.859 V in
place of 0.904 V and compete drew 58.3 uA. vh and vb now keep 1.2 um from every other
track and their link columns 2.7 um from every column but the supplies and the bias
lines, which leaves 0.71 and 1.38 fF and costs 7 um of height (the array is 490.2 by
104.3 um).

The winner's vcom still overshoots more than with the long cell: 10.4 % at tt with a
0.9 V winner against 3.2 %, up to 16 % at ff_hot. The winner's vb lost about half its
wiring to VSSA (41 to 21 fF), so the pair's gate capacitance to the tail now dominates it
and vb follows the tail when vcom steps. Adding 20 fF from the winner's vb to VSSA in a
copy of the extracted deck brought the overshoot to 4.4 %. No row bounds the overshoot,
the loop's margin rose (53.6 degrees at ff_hot), and every row is met, so it is recorded
here and not drawn in.

Bias bench on the extracted core
--------------------------------

Once the benches simulate the whole extracted core, vbp is a net inside bagwin_core and
the ninth OTA that stood for one tail can no longer hang on it. The bench now reads the
tail unit Mtail0 of the 1.4 V winner's OTA through a kit pfet of the same size, whose
gate and drain behavioural sources force to vbp and to that OTA's tail node. On the
schematic core at ss_cold, where Mtail0 itself can be read, the copy ended at 0.7960 uA
against Mtail0's 0.7951 uA, and the two came within 1 % of their final values 0.781 and
0.784 us after pu. On the extracted core the row reads 0.978 us at ss_cold, against
0.952 us with the ninth OTA on the extracted array.

Output pfet of a cascade winner at ss_cold
------------------------------------------

The first run of the cascade's decide bench at ss_cold, vwin 1.4, with the references
split towards the winner's core, left the winner's OTA output pfet 0.2447 V of Vsd
against the single core's 0.25 V bound (commit 3a1d856). In a cascade the winner's Mf
carries both cores' vcom sinks, so its Vgs and with it g rose by 33 mV against the single
core (g_minus_vin_v 55 mV against 21 mV at tt). A lower vcom sink would have cost the loop
its margin, and a wider Mf would have loaded g and vcom, where model_decision has 2 % to
spare. We lowered vb instead: the buffer Mb went from 3/10 to 3/15, which raises its Vgs
at its 0.15 uA, and g falls by a little more than vb because Mf's body effect falls with
vcom. Runs of the changed core on one corner each, before the whole sign-off:

- Mb 3/15: cascade output pfet 0.267 V and winner tail 0.174 V at ss_cold; single-core
  runner-up sink 0.199 V at ss_cold, vwin 0.9 (0.214 V before, bound 0.175 V); loop
  52.2 degrees at ff_hot, vwin 1.4 (53.7 before); bias_settle 0.899 us at ss_cold (0.836
  before); tie of eight at tt, vwin 0.9, 57.27 uA (57.51 before); model_decision 0.568 us
  (0.587 before).
- Mb 3/20 gave 0.279 V, but it lowers the runner-up's sink further and adds 100 um to
  the core's width, so no other bench was run on it.
- Mb 2.5/12.5, the same area at the ratio of 3/15, stopped the array script with a cycle
  of straps in channel c3.

The longer Mb widens the fourth row of the cell, so the array is 540.2 by 104.3 um and the
core 631.16 by 103.53 um (65,340 um2 against 60,167).

Cascade system bench stopped on a time reversal
-----------------------------------------------

The first cascade system bench let pu fall at 4.53 us, right after the latch, while both
cores were still settling into power-down. At ss_cold ngspice then rejected a step after
the sixteen-channel sequencer had already run ahead in d_cosim, the Icarus shim printed
"time reversal", and signoff took the run as failed (both ss_cold runs). pu now falls at
5.03 us, 0.6 us after the cores power down, as on the single system bench, and all six
runs of cascade_function pass.

Offset of one cell against the fifteen others of a cascade
----------------------------------------------------------

``make cascade-offset`` on commit f0e17c6 swept channel 0 of core a against the fifteen
other cells, with core a on the larger share of the 5 % reference split, over 30
mismatch samples at tt and vrest 0.9. It read a sigma of 4.27 mV, which meets the
specification's 6 mV but not the project's 4 mV of its own configuration
(cascade_offset_tight), against 3.70 mV for one cell against seven on the same commit.
The mean is 5.11 mV: the swept cell must beat the highest of fifteen, and the split
lowers core a's buffer levels by about 2 mV. Six samples read 10 mV or more, the largest
14.2 mV; in that sample an operating point at +10 mV left hot0 and hot10 both high, so
cell 10 of core b stands 10 to 14 mV above cell 0 there. Each core's bias block sets the
buffer sinks and tails of its own eight cells, so part of its mismatch moves one core's
cells together against the other's. That term was not separated from the cells' own, and
30 samples estimate a sigma only to about 13 %. No change has been tried, and the row
stands in signoff/pending.
