caetia channel: self-trim on the gate-level controller, its ideal code, then a 10 uA, 200 ns pulse
.param rsel=0 dvdd=1.8 tcode=0
.include macro.inc
.include trim_pins.inc

* offset of 5 LSB at 20k, so the search has work to do
ioffset 0 apd dc 250n

* test mode, rst_n released at 0.4 us, eight rising clk edges. The operating
* point already has the tester's 2 us of settling behind it. The clock runs at
* 4 MHz, twice the rated 2 MHz, to halve the run, so the amplifier and the
* comparator get half the settling time that a tester gives them.
vtest test_en_drive 0 dc {dvdd}
vpd pd_drive 0 dc 0
vrst rst_n_drive 0 pwl(0 0 0.4u 0 0.402u {dvdd})
vclk clk_drive 0 pwl(0 0 0.650u 0 0.652u {dvdd} 0.775u {dvdd} 0.777u 0
+ 0.900u 0 0.902u {dvdd} 1.025u {dvdd} 1.027u 0 1.150u 0 1.152u {dvdd} 1.275u {dvdd} 1.277u 0
+ 1.400u 0 1.402u {dvdd} 1.525u {dvdd} 1.527u 0 1.650u 0 1.652u {dvdd} 1.775u {dvdd} 1.777u 0
+ 1.900u 0 1.902u {dvdd} 2.025u {dvdd} 2.027u 0 2.150u 0 2.152u {dvdd} 2.275u {dvdd} 2.277u 0
+ 2.400u 0 2.402u {dvdd} 2.525u {dvdd} 2.527u 0)

* photocurrent pulse, 10 uA for 200 ns at 1 us
iph 0 apd pulse(0 0 1u 2n 2n 200n 10u)

.option klu

.control
set num_threads=1
save v(vod) v(dvdd) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_done)

* self-trim: with the default step control the flip-flops' internal nodes
* can switch inside one step and lose a clock edge, so the search runs with
* Gear integration and a tight truncation-error factor
option method=gear trtol=1
tran 0.5n 2.9u 0 0.5n
let last = length(time)-1
let threshold = v(dvdd)[last]/2
let code = (v(trim_code0)[last] gt threshold) + 2*(v(trim_code1)[last] gt threshold) + 4*(v(trim_code2)[last] gt threshold)
let code = code + 8*(v(trim_code3)[last] gt threshold) + 16*(v(trim_code4)[last] gt threshold)
let done = (v(trim_done)[last] gt threshold)
set code = "$&code"
set done = "$&done"
echo "trim_code = $code"
echo "trim_done = $done"

* normal mode, search held in reset, pulse armed
* The sources change by alter, not alterparam, because a reset reloads the
* whole netlist. The pulse runs with the default integration again.
alter vtest dc=0
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @iph[pulse] = [ 0 10u 1u 2n 2n 200n 10u ]
option method=trap trtol=7

* ideal code from operating points
* Vod falls by about one step a code. The search looks at the found code and
* its neighbours, then jumps by Vod over the local step toward the side that
* is not yet known, until the least |Vod| has a known neighbour on each side
* or sits at code 0 or 31. Each op opens a plot of its own, so the values
* return to the search's plot through shell variables.
let dvdd_level = v(dvdd)[last]
let vod_at = vector(32)*0
let looked = vector(32)*0
let centre = code
let finished = 0
let best = -1
set search_plot = $curplot
while finished lt 0.5
  let fresh = 0
  let shift = -1
  while shift le 1
    let probe = centre + shift
    let unseen = (probe ge 0)*(probe le 31)
    if unseen gt 0.5
      let unseen = 1 - looked[probe]
    end
    if unseen gt 0.5
      let level = dvdd_level*(probe-2*floor(probe/2))
      set level0 = "$&level"
      let level = dvdd_level*(floor(probe/2)-2*floor(probe/4))
      set level1 = "$&level"
      let level = dvdd_level*(floor(probe/4)-2*floor(probe/8))
      set level2 = "$&level"
      let level = dvdd_level*(floor(probe/8)-2*floor(probe/16))
      set level3 = "$&level"
      let level = dvdd_level*floor(probe/16)
      set level4 = "$&level"
      set probe = "$&probe"
      alter vtrim0 dc=$level0
      alter vtrim1 dc=$level1
      alter vtrim2 dc=$level2
      alter vtrim3 dc=$level3
      alter vtrim4 dc=$level4
      op
      let vod_now = v(vod)
      set vod_now = "$&vod_now"
      setplot $search_plot
      let vod_at[$probe] = $vod_now
      let looked[$probe] = 1
      let fresh = fresh + 1
    end
    let shift = shift + 1
  end

  let least = 1e9
  let index = 0
  while index le 31
    if looked[index] gt 0.5
      if abs(vod_at[index]) lt least
        let least = abs(vod_at[index])
        let best = index
      end
    end
    let index = index + 1
  end
  let below = looked[best-(best gt 0)]
  let above = looked[best+(best lt 31)]
  if below*above gt 0.5
    let finished = 1
  else
    let toward = below - above
    let neighbour = best - toward
    let step = (vod_at[neighbour] - vod_at[best])/(best - neighbour)
    let jump = toward
    if step gt 0.2m
      let jump = floor(vod_at[best]/step + 0.5)
      if jump*toward lt 1
        let jump = toward
      end
    end
    let centre = best + jump
    if centre lt 0
      let centre = 0
    end
    if centre gt 31
      let centre = 31
    end
    if looked[centre] gt 0.5
      let centre = best + toward
    end
  end
  if fresh lt 0.5
    let finished = 1
  end
end

* figures of the self-trim
let lower = code - (code gt 0)
let upper = code + (code lt 31)
let code_step_mv = (vod_at[lower] - vod_at[upper])/(upper - lower)*1e3
let vod_trimmed_mv = abs(vod_at[code])*1e3
print vod_trimmed_mv code_step_mv
if code_step_mv gt 0
  let trimmed_share = vod_trimmed_mv/code_step_mv
  print trimmed_share
else
  echo "no trimmed share: Vod does not fall across the found code"
end
if below*above gt 0.5
  let ideal_code = best
  let code_error = abs(code - best)
  print ideal_code code_error
else
  echo "no ideal code: the operating points never bracket the least |Vod|"
end

* pulse at the found code
let level = dvdd_level*(code-2*floor(code/2))
set level0 = "$&level"
let level = dvdd_level*(floor(code/2)-2*floor(code/4))
set level1 = "$&level"
let level = dvdd_level*(floor(code/4)-2*floor(code/8))
set level2 = "$&level"
let level = dvdd_level*(floor(code/8)-2*floor(code/16))
set level3 = "$&level"
let level = dvdd_level*floor(code/16)
set level4 = "$&level"
alter vtrim0 dc=$level0
alter vtrim1 dc=$level1
alter vtrim2 dc=$level2
alter vtrim3 dc=$level3
alter vtrim4 dc=$level4
tran 1n 1.5u
meas tran vod_base avg v(vod) from=0.7u to=0.98u
meas tran vod_pulse avg v(vod) from=1.1u to=1.2u
let pulse_kohm = (vod_pulse-vod_base)/10u/1e3
print pulse_kohm
.endc
.end
