* stup_bias with odd unit counts, three resistor segments, a 17-device start-up chain and 0.42 um switches
.subckt stup_bias vdd vss pd idiode itail iptat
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
xm1_0 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_1 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_2 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_3 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_4 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_5 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_6 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_7 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_8 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_9 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_10 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm1_11 vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_0 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_1 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_2 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_3 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_4 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_5 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_6 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_7 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_8 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_9 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_10 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xm3_11 vdd vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xr_0 rs rm1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_1 rm1 rm2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_2 rm2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xmpd_0 idc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmcd_0 idiode vbp idc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmpd_1 idc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmcd_1 idiode vbp idc vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5
xmpt_0 itail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12
xmnp_0 iptat vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xmnp_1 iptat vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3
xmps_0 su1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_1 su2 pd su1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_2 su3 pd su2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_3 su4 pd su3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_4 su5 pd su4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_5 su6 pd su5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_6 su7 pd su6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_7 su8 pd su7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_8 su9 pd su8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_9 su10 pd su9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_10 su11 pd su10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_11 su12 pd su11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_12 su13 pd su12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_13 su14 pd su13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_14 su15 pd su14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_15 su16 pd su15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmps_16 vstart pd su16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xmns_0 vstart vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xmns_1 vstart vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xmns_2 vstart vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
xms vbp vstart vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmin pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmip pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmxp vbp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
xmxn vbn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
xmxs vstart pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends stup_bias
