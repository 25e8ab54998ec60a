.subckt pulse_gen ref inj_en vtail vbp pulse vdd vss

* INPUT BUFFER
xin_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_p early refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_n early refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS ISOLATION
* The copies switch on every reference edge, injection on or off, and kick their bias gates through Cgd.
* Each bias reaches them through about 30 kohm and a local capacitor, so that the kicks stay off the
* ring's vtail and vbp, which once pulled the free-running ring 7 MHz low.
xiso_t vtail vtail_local vss sky130_fd_pr__res_high_po w=0.35 l=32
xdec_t vtail_local vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 340 fF
xiso_b vbp vbp_local vss sky130_fd_pr__res_high_po w=0.35 l=32
xdec_b vbp_local vdd sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* STAGE COPIES
* The first copy only brings the rail-to-rail edge down to the ring's swing. The second is driven and
* loaded like a ring stage, and its delay sets the width.
xlevel early refb lp ln vtail_local vbp_local vdd vss delay_cell
xdelay lp ln dp dn vtail_local vbp_local vdd vss delay_cell

* STAGE LOADS
* MOS gates rather than MIM, so that the load follows the ring's device capacitance over process.
* The match devices on ln and dn stand in for the converter inputs on lp and dp.
xtrim_lp vss lp vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xtrim_ln vss ln vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xtrim_dp vss dp vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xtrim_dn vss dn vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmatch_ln vss ln vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmatch_dn vss dn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SWING TO CMOS
* Both paths have the same AC-coupled inverter, held at its own switching point, so its delay drops out.
* The inverter after it trips low, so that with the reference stopped lead rests low and no pulse comes.
xcl lp gl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
xrl hl gl vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 140 kohm
xsl_p hl gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsl_n hl gl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xol_p lead hl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xol_n lead hl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcd dp gd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrd hd gd vss sky130_fd_pr__res_high_po w=0.35 l=150
xsd_p hd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd_n hd gd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xod_p late hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xod_n late hd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb_p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same load as lead's NAND input
xlb_n late_b late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ENABLE BUFFER
* Restore inj_en to the vdd level so the NAND input never sits half on.
xen1_p enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen1_n enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2_p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_n en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULSE NAND
xnd_pa gate lead vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd_pb gate late_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd_pe gate en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd_na gate lead nd1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; three in series
xnd_nb nd1 late_b nd2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd_ne nd2 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DRIVER
xdr0_p gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr0_n gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr1_p drive gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdr1_n drive gate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr2_p pulse drive vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; the injection switch's gates
xdr2_n pulse drive vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pulse_gen
