caetia loop: differential and common-mode loop gain by Tian's probe, GBW, closed-loop bandwidth
* Bias, core and comparator wired as in the macro (spice/caetia.spice in
* benches/macro.inc), with Tian's probe in place of the joins: drvp and drvn
* drive, outp and outn (ladders, CM sense, comparator and next stage) are
* loaded. The controller's outputs are sources at its normal-mode levels.
* Every name is the macro's with _l added (cdet_l for cdet, xcore_l for
* xdut.xcore), and tests/test_loop_copy.py holds each instance against its twin.
.param rsel=0 tcode=16 dvdd=1.8
.param s0_level={dvdd*(rsel==0)} s1_level={dvdd*(rsel==1)} s2_level={dvdd*(rsel==2)}
.param s3_level={dvdd*(rsel==3)} s4_level={dvdd*(rsel==4)} s5_level={dvdd*(rsel==5)}
.param c0_level={dvdd*(tcode-2*floor(tcode/2))} c1_level={dvdd*(floor(tcode/2)-2*floor(tcode/4))}
.param c2_level={dvdd*(floor(tcode/4)-2*floor(tcode/8))} c3_level={dvdd*(floor(tcode/8)-2*floor(tcode/16))}
.param c4_level={dvdd*floor(tcode/16)}

* supplies
vavdd_l avdd 0 dc {vdd}
vdvdd_l dvdd 0 dc {dvdd}

* detector, next stage and comparator
cdet_l apd_l 0 0.35p
rdet_l apd_l inp_l 20
idark_l 0 apd_l dc 1n
iph_l 0 apd_l dc 0 ac 0
cloadp_l outp_l 0 0.5p
cloadn_l outn_l 0 0.5p
rcmp_clk_l cmp_clk_l 0 50
xcmp_l dvdd 0 cmp_clk_l outp_l outn_l cmp_q_l caetia_cmp
xload_l cmp_q_l 0 0 dvdd dvdd cmp_qb_l sky130_fd_sc_hd__inv_1

* controller outputs through 50 Ohm
vs0_l s0_drive_l 0 dc {s0_level}
vs1_l s1_drive_l 0 dc {s1_level}
vs2_l s2_drive_l 0 dc {s2_level}
vs3_l s3_drive_l 0 dc {s3_level}
vs4_l s4_drive_l 0 dc {s4_level}
vs5_l s5_drive_l 0 dc {s5_level}
rs0_l s0_drive_l s0_l 50
rs1_l s1_drive_l s1_l 50
rs2_l s2_drive_l s2_l 50
rs3_l s3_drive_l s3_l 50
rs4_l s4_drive_l s4_l 50
rs5_l s5_drive_l s5_l 50
vc0_l c0_drive_l 0 dc {c0_level}
vc1_l c1_drive_l 0 dc {c1_level}
vc2_l c2_drive_l 0 dc {c2_level}
vc3_l c3_drive_l 0 dc {c3_level}
vc4_l c4_drive_l 0 dc {c4_level}
rc0_l c0_drive_l c0_l 50
rc1_l c1_drive_l c1_l 50
rc2_l c2_drive_l c2_l 50
rc3_l c3_drive_l c3_l 50
rc4_l c4_drive_l c4_l 50
rhalf_l half_l 0 50
vpd_l pd_drive_l 0 dc 0
rpd_l pd_drive_l pd_l 50

* bias and core, the joins left open for the probe
xbias_l avdd 0 pd_l ib_fda_l ib_dac_l vocm_l caetia_bias
xcore_l avdd 0 inp_l inn_l outp_l outn_l drvp_l drvn_l ib_fda_l ib_dac_l vocm_l pd_l
+ s0_l s1_l s2_l s3_l s4_l s5_l c0_l c1_l c2_l c3_l c4_l half_l caetia_core

* Tian's probe on each side: loaded minus driving node, and a current into the loaded node
vprobe_p outp_l drvp_l dc 0 ac 0
vprobe_n outn_l drvn_l dc 0 ac 0
iprobe_p 0 outp_l dc 0 ac 0
iprobe_n 0 outn_l dc 0 ac 0
bvod_l vod_l 0 v=v(outp_l)-v(outn_l)

.nodeset v(outp_l)=0.95 v(outn_l)=0.95 v(drvp_l)=0.95 v(drvn_l)=0.95 v(inp_l)=0.95 v(inn_l)=0.95
.nodeset v(xcore_l.o1p)={vdd-0.65} v(xcore_l.o1n)={vdd-0.65} v(vocm_l)=1.0

.control
* Each injection is switched on by its source's ac magnitude, so the netlist
* is read once. The sweep starts at 100 kHz, where every range is flat and
* both loops still have gain.
set wr_singlescale
set wr_vecnames
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = -1
ac dec 40 100k 5g
wrdata loop_dm_voltage.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n) v(drvp_l) v(drvn_l) v(inp_l) v(inn_l)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
ac dec 40 100k 5g
wrdata loop_dm_current.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n) v(drvp_l) v(drvn_l) v(inp_l) v(inn_l)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 40 100k 5g
wrdata loop_cm_voltage.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 100k 5g
wrdata loop_cm_current.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iph_l[acmag] = 1
ac dec 40 100k 5g
wrdata loop_closed.txt v(vod_l)
.endc
.end
