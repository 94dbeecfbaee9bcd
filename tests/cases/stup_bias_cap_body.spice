.subckt stup_bias vdd vss pd
xmip pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xmin pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xr_0 pdb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xmcap_0 pdb vstart pdb pdb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16
xmcap_1 pdb vstart pdb vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16
.ends stup_bias
