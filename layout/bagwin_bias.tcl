set cell bagwin_bias

# PLACEMENT
# Matched units stand side by side in one orientation between body taps: the vbn
# diode with its two copies, the replica diodes, the replica legs and the vbp diodes.
set row_n {
    tap Min Mcn Mbin tap Mdn Mln Mln1 tap Mrep0 Mrep1 Mrep2 Mrep3 tap Mbln0 Mbln1 Mbln2 Mbln3 tap Msr Msp Mrz tap
}
set row_p {tap Mdp Mdp1 tap Mbdp0 Mbdp1 Mbdp2 Mbdp3 tap Mcp Mbip Mxph tap Mbs tap}
set shielded {vbn vbp}  ;# bias lines

source layout/leaf.tcl
