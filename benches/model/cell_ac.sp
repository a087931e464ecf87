Bagwin model fit: admittance at g, vcom and vh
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
* A loser whose g passes through the squarer's threshold: vcom 25 mV above the OTA's input.
vh_force vh 0 dc {vh_level} ac 0
vcom_force vcom 0 dc {vcom_level} ac 0
vg g 0 dc 0.1 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vg) i(vcom_force) i(vh_force)

* AT G
* Mf and the squarer's input change state along the slide of a loser, so three levels.
alter vg acmag = 1
alter vg dc = 0.6
ac dec 10 100k 1g
let admittance = -i(vg)
wrdata g0.txt real(admittance) imag(admittance)
alter vg dc = 0.9
ac dec 10 100k 1g
let admittance = -i(vg)
wrdata g1.txt real(admittance) imag(admittance)
alter vg dc = 1.2
ac dec 10 100k 1g
let admittance = -i(vg)
wrdata g2.txt real(admittance) imag(admittance)

* AT VCOM
alter vg acmag = 0
alter vg dc = 0.1
alter vcom_force acmag = 1
ac dec 10 100k 1g
let admittance = -i(vcom_force)
wrdata vcom.txt real(admittance) imag(admittance)

* AT VH
alter vcom_force acmag = 0
alter vh_force acmag = 1
ac dec 10 100k 1g
let admittance = -i(vh_force)
wrdata vh.txt real(admittance) imag(admittance)
.endc
.end
