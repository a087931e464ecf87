set cell bagwin_ctrl

# PLACEMENT
# Both rows list the gates' devices in the same order, stage by stage as in the schematic.
set row_n {
    tap Mpun Menn Msamplen Msamplen2 tap Msn Ms_bn Ms_bn2 tap Mcmpn Mcmp2n Mpren0 Mpren1 Mpren2 tap
    Mboostn Mholdn0 Mholdn1 tap
}
set row_p {
    tap Mpup Menp Msamplep Msamplep2 tap Msp Ms_bp Ms_bp2 tap Mcmpp Mcmp2p Mprep0 Mprep1 Mprep2 tap
    Mboostp Mholdp0 Mholdp1 tap
}
set shielded {}

source layout/leaf.tcl
