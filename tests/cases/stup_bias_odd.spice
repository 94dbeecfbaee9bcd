.subckt stup_bias vdd vss pd idiode itail iptat ready
xmp1_0 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmp1_1 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmp1_2 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmp2_0 vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmp2_1 vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmp2_2 vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmc2_0 vbn vbp vbnc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmc2_1 vbn vbp vbnc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmc2_2 vbn vbp vbnc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xm2_0 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm2_1 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm2_2 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_0 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_1 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_2 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_3 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_4 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_5 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_6 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_7 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_8 m1d vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_0 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_1 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_2 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_3 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_4 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_5 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_6 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_7 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_8 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xmc1_0 vbp vcn m1d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.5
xmc1_1 vbp vcn m1d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.5
xmc1_2 vbp vcn m1d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.5
xmpc_0 vcn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmnc vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=12
xr_0 rs rm1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_1 rm1 rm2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_2 rm2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xmpd_0 idc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmcd_0 idiode vbp idc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmcd_1 idiode vbp idc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmcd_2 idiode vbp idc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmpt_0 itail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmnp_0 iptat vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xmnp_1 iptat vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xmnp_2 iptat vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xmk kn vss vbn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
xmkc kd pdb kn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmkd kd kd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmkm_0 vstart kd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmkm_1 vstart kd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmkm_2 vstart kd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmcap_0 vdd vstart vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=12
xmcap_1 vdd vstart vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=12
xmcap_2 vdd vstart vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=12
xmcl_0 vstart vstart cl1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xmcl_1 cl1 cl1 cl2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xmcl_2 cl2 cl2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xmns_0 vstart vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xmns_1 vstart vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xmns_2 vstart vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xmks_0 vbp vstart ks1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
xmks_1 ks1 vstart ks2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
xmks_2 ks2 vstart ks3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
xmks_3 ks3 vstart ks4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
xmks_4 ks4 vstart vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
xmyp_0 ry vstart vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmyp_1 ready pd ry vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmyn_0 ready vstart vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmyn_1 ready pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmin pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmip pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmxp vbp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmxn vbn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmxs vstart pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends stup_bias
