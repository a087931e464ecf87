Bagwin model fit: DC of the buffer, follower device, vcom sink, OTA and squarer
.include $ROOT/benches/model/cell.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vh_level=1.4 vcom_level=0.67

* CONTROLS
* Powered, boost off, gates closed and compete on.
vpu_in pu_in 0 {vddd}
vboost_in boost_in 0 0
vsample_in sample_in 0 0
vcompete_in compete_in 0 {vddd}
vscore score 0 {vh_level}

* FORCED NODES
vh_force vh 0 {vh_level}
vcom_force vcom 0 {vcom_level}
vg g 0 0

* SAMPLING AND PRESET GATES
* A second sampler with its input, output and g forced gives the resistance of each gate.
vgate_in gate_in 0 1.15
vgate_out gate_out 0 1.15
vgate_g gate_g 0 1.15
xgate vdda_cell 0 gate_in gate_out gate_g s s_b pre_b bagwin_sampler

* SQUARER OUTPUT
* A second squarer on its own supply, with its output forced, gives the drive of hot.
vdd_drive vdda_drive 0 {vdd}
vdrive_g drive_g 0 0
vdrive_hot drive_hot 0 0
xdrive vdda_drive 0 drive_g drive_hot vbp bagwin_squarer

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vb) v(inp) v(vcom) v(hot) v(xsquarer.g_b) v(ibias) i(vg) i(vcom_force) i(vdd_follower) i(vdd_ota)
+ i(vdd_cell) i(vdda) i(vdd_reference) i(vdrive_hot) i(vgate_out) i(vgate_g)

* BUFFER
* Its level at 1.4 V then holds the OTA's input.
dc vh_force 0.8 1.5 0.01
wrdata buffer.txt v(vb) i(vdd_follower)
meas dc buffer_level find v(vb) at=1.4
set level = "$&buffer_level"
alter vinp dc = $level

* SINK
* Mf is off with g at ground.
dc vcom_force 0 1.2 0.02
wrdata sink.txt i(vcom_force)

* OTA TRANSFER
alter vg dc = 0.9
let low = $level - 0.35
let high = $level + 0.35
dc vcom_force $&low $&high 0.01
wrdata ota.txt v(inp) i(vg)

* OUTPUT RANGE, FOLLOWER DEVICE AND SQUARER
* g is swept with vcom 0.3 V below the OTA's input, at it and 0.3 V above it.
let below = $level - 0.3
let above = $level + 0.3
set below = "$&below"
set above = "$&above"
alter vcom_force dc = $below
dc vg 0 1.8 0.05
wrdata range_below.txt v(vcom) v(hot) i(vg) i(vdd_follower)
alter vcom_force dc = $level
dc vg 0 1.8 0.05
wrdata range_level.txt v(vcom) v(hot) i(vg) i(vdd_follower)
alter vcom_force dc = $above
dc vg 0 1.8 0.05
wrdata range_above.txt v(vcom) v(hot) i(vg) i(vdd_follower)

* SQUARER
* Finer steps across its threshold, with vcom below so that the OTA drives g up. Its
* supply current is Mtrip's below the threshold and the pull-up's above it.
alter vcom_force dc = $below
dc vg 0.2 0.8 0.005
wrdata squarer.txt v(hot) i(vdd_cell)

* g_b where hot crosses half the supply is the output inverter's threshold. The first
* stage's gain makes g_b step by tens of mV for each 0.1 mV of g across it.
let half = supply / 2
meas dc squarer_level when v(hot)=$&half rise=1
let fine_low = squarer_level - 0.01
let fine_high = squarer_level + 0.01
dc vg $&fine_low $&fine_high 0.0001
wrdata squarer_fine.txt v(hot) v(xsquarer.g_b)

* With g at the supply the weak pair is off, and the supply current is Mload's.
let top = supply - 0.01
dc vg $&top $&supply 0.01
wrdata squarer_load.txt i(vdd_cell)

* SUPPLY IN COMPETE
* A loser: g at ground and vcom 25 mV above the OTA's input. A two-point sweep of the
* idle score writes the operating point in the form that the fit reads.
let loser = $level + 0.025
alter vcom_force dc = $&loser
alter vg dc = 0
dc vscore 1.4 1.41 0.01
wrdata supply.txt i(vdda) i(vdd_cell) i(vdd_follower) i(vdd_ota) i(vdd_reference) v(ibias)

* SQUARER DRIVE
dc vdrive_hot 0 0.05 0.01
wrdata drive_low.txt i(vdrive_hot)
alter vdrive_g dc = $&supply
let top = supply - 0.05
dc vdrive_hot $&top $&supply 0.01
wrdata drive_high.txt i(vdrive_hot)

* GATES CONDUCTING
* Powered with sample high and compete low, so the preset gate conducts as well.
alter vcompete_in dc = 0
alter vsample_in dc = $&supply
dc vgate_out 1.15 1.16 0.005
wrdata gate.txt i(vgate_out)
dc vgate_g 1.15 1.16 0.005
wrdata preset.txt i(vgate_g)
alter vsample_in dc = 0

* POWER-DOWN
alter vpu_in dc = 0
alter vg dc = 0
dc vcom_force 0 0.05 0.01
wrdata powerdown.txt i(vcom_force) i(vdda) i(vdd_cell) i(vdd_follower) i(vdd_ota)

* CLAMP
* g is clamped in power-down alone.
dc vg 0 0.05 0.01
wrdata clamp.txt i(vg)
.endc
.end
