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
