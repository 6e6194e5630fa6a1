* caetia in its application: detector, next stage, supplies and pin drivers

.include ../spice/caetia.spice
* caetia.spice makes the feedback joins drvp-outp and drvn-outn until the macro is drawn

* range select from rsel
.param range0_level={dvdd*(rsel-2*floor(rsel/2))}
.param range1_level={dvdd*(floor(rsel/2)-2*floor(rsel/4))}
.param range2_level={dvdd*floor(rsel/4)}

* supplies
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}

* detector: 0.35 pF, 20 Ohm series, 1 nA dark current into the anode
cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n

* next stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* pin drivers, 50 Ohm each
rpd pd_drive pd 50
rtest test_en_drive test_en 50
rclk clk_drive clk 50
rrst rst_n_drive rst_n 50
rrange0 range0_drive range0 50
rrange1 range1_drive range1 50
rrange2 range2_drive range2 50
vrange0 range0_drive 0 dc {range0_level}
vrange1 range1_drive 0 dc {range1_level}
vrange2 range2_drive 0 dc {range2_level}
rtrim0 trim0_drive trim0 50
rtrim1 trim1_drive trim1 50
rtrim2 trim2_drive trim2 50
rtrim3 trim3_drive trim3 50
rtrim4 trim4_drive trim4 50

* read-back pins: the next cell's input and its wire
ccode0 trim_code0 0 50f
ccode1 trim_code1 0 50f
ccode2 trim_code2 0 50f
ccode3 trim_code3 0 50f
ccode4 trim_code4 0 50f
cdone trim_done 0 50f

xdut inp inn outp outn avdd 0 dvdd 0 pd range0 range1 range2 trim0 trim1 trim2 trim3 trim4
+ test_en clk rst_n trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done caetia

* differential output for measures
bvod vod 0 v=v(outp)-v(outn)

* Start the operating point near the working state. Without it ngspice needs
* gmin stepping at most corners, and at ss_cold the noise deck fell back to a
* transient operating point.
.nodeset v(outp)=0.95 v(outn)=0.95 v(inp)=0.95 v(inn)=0.95
.nodeset v(xdut.xcore.o1p)={vdd-0.65} v(xdut.xcore.o1n)={vdd-0.65}

* With vocm left at 0 V, Newton failed from the nodesets above at tt, and
* gmin stepping took about 11 s for every operating point. Started at 1.0 V
* (0.98 to 1.04 V at the corners) it converges in about 50 iterations.
.nodeset v(xdut.vocm)=1.0
