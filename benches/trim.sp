caetia trim: five-step search on the transistor comparator, then the offset
* The search runs at 27 C and 1.80 V in the corner's process, as the tester
* trims a part once. The code is then kept and the offset read at the corner.
.param dvdd=1.8 code=16
.param bit0={dvdd*(code-2*floor(code/2))}
.param bit1={dvdd*(floor(code/2)-2*floor(code/4))}
.param bit2={dvdd*(floor(code/4)-2*floor(code/8))}
.param bit3={dvdd*(floor(code/8)-2*floor(code/16))}
.param bit4={dvdd*floor(code/16)}

vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
btemp temp_sense 0 v=temper

* detector and dummy as in the channel
cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* controller outputs, as the trim deck's own sources through 50 Ohm
vc0 c0_drive 0 dc {bit0}
vc1 c1_drive 0 dc {bit1}
vc2 c2_drive 0 dc {bit2}
vc3 c3_drive 0 dc {bit3}
vc4 c4_drive 0 dc {bit4}
vhalf half_drive 0 dc 0
vs0 s0_drive 0 dc {dvdd}
rc0 c0_drive c0 50
rc1 c1_drive c1 50
rc2 c2_drive c2 50
rc3 c3_drive c3 50
rc4 c4_drive c4 50
rhalf half_drive half 50
rs0 s0_drive s0 50
rs1 s1 0 50
rs2 s2 0 50
rs3 s3 0 50
rs4 s4 0 50
rs5 s5 0 50
rpd pd 0 50

* comparator clock: one rising edge at 2 ns evaluates, since the operating point
* has settled everything before it. The search always runs at 1.80 V, and an
* operating point sees the clock low.
vclk clk_drive 0 pwl(0 0 2n 0 4n 1.8)
rclk clk_drive cmp_clk 50

xbias avdd 0 pd ib_fda ib_dac vocm caetia_bias
* the feedback joins drvp-outp and drvn-outn, made here as in the macro
xcore avdd 0 inp inn outp outn outp outn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half caetia_core
xcmp dvdd 0 cmp_clk outp outn cmp_q caetia_cmp
xload cmp_q 0 0 dvdd dvdd cmp_qb sky130_fd_sc_hd__inv_1

* start near the working state, as in the channel decks
.nodeset v(outp)=0.95 v(outn)=0.95 v(inp)=0.95 v(inn)=0.95
.nodeset v(xcore.o1p)={vdd-0.65} v(xcore.o1n)={vdd-0.65} v(vocm)=1.0
.option klu

.control
* The settings change by alter, not alterparam, because every reset reloads
* the whole netlist and made a sample cost nine loads. Each analysis opens a
* new plot, so results carry over in shell variables.

* the corner's own conditions
op
let corner_temp = v(temp_sense)
let corner_vdd = v(avdd)
let corner_dvdd = v(dvdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
set corner_dvdd = "$&corner_dvdd"

* search at 27 C and 1.80 V, half-LSB cell on, one compare a bit
alter vavdd dc=1.8
alter vdvdd dc=1.8
alter vhalf dc=1.8
option temp=27
set result = 0
set weight = 16
repeat 5
  let trial = $result + $weight
  let level = 1.8*(trial-2*floor(trial/2))
  set level0 = "$&level"
  let level = 1.8*(floor(trial/2)-2*floor(trial/4))
  set level1 = "$&level"
  let level = 1.8*(floor(trial/4)-2*floor(trial/8))
  set level2 = "$&level"
  let level = 1.8*(floor(trial/8)-2*floor(trial/16))
  set level3 = "$&level"
  let level = 1.8*floor(trial/16)
  set level4 = "$&level"
  set trial = "$&trial"
  alter vc0 dc=$level0
  alter vc1 dc=$level1
  alter vc2 dc=$level2
  alter vc3 dc=$level3
  alter vc4 dc=$level4
  tran 0.2n 32n
  let decision = v(cmp_q)[length(time)-1]
  if decision gt 0.9
    set result = "$trial"
  end
  let next_weight = $weight / 2
  set weight = "$&next_weight"
end
echo "trim_code = $result"

* offset at the corner, normal mode, clock held low
alter vavdd dc=$corner_vdd
alter vdvdd dc=$corner_dvdd
alter vhalf dc=0
option temp=$corner_temp
let code = $result
let level = $corner_dvdd*(code-2*floor(code/2))
set level0 = "$&level"
let level = $corner_dvdd*(floor(code/2)-2*floor(code/4))
set level1 = "$&level"
let level = $corner_dvdd*(floor(code/4)-2*floor(code/8))
set level2 = "$&level"
let level = $corner_dvdd*(floor(code/8)-2*floor(code/16))
set level3 = "$&level"
let level = $corner_dvdd*floor(code/16)
set level4 = "$&level"
alter vc0 dc=$level0
alter vc1 dc=$level1
alter vc2 dc=$level2
alter vc3 dc=$level3
alter vc4 dc=$level4
op
let vos_trimmed = abs(v(outp)-v(outn))*1e3
set vos_trimmed = "$&vos_trimmed"

* codes 15 and 16 give the untrimmed offset and the step
alter vc0 dc=$corner_dvdd
alter vc1 dc=$corner_dvdd
alter vc2 dc=$corner_dvdd
alter vc3 dc=$corner_dvdd
alter vc4 dc=0
op
let vod15 = (v(outp)-v(outn))*1e3
set vod15 = "$&vod15"
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=$corner_dvdd
op
let vod16 = (v(outp)-v(outn))*1e3
let vos_untrimmed = ($vod15 + vod16)/2
let step = $vod15 - vod16
set vos_untrimmed = "$&vos_untrimmed"
set step = "$&step"
echo "vos_trimmed_mv = $vos_trimmed"
echo "vos_untrimmed_mv = $vos_untrimmed"
echo "step_mv = $step"
.endc
.end
