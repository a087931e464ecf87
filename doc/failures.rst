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
does not have. The next step is shorter local wiring in the OTA, with devices that share
diffusion. The case stands in signoff/pending.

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
