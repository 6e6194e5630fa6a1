Ideal-code search of the channel bench on a stand-in for the trim DAC
* Vod = offset - step * code - bend * code^2. The test sets the parameters and
* puts the channel deck's search, from its "ideal code" comment to its "pulse"
* comment, in place of the line "* search".
.param offset=5m step=1m bend=0 found=16

vdvdd dvdd 0 dc 1.8
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
bcode code_level 0 v=(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4))/v(dvdd)
bvod vod 0 v={offset}-{step}*v(code_level)-{bend}*v(code_level)*v(code_level)
bfound found_level 0 v={found}

.control
set num_threads=1
tran 1n 4n
let last = length(time)-1
let code = v(found_level)[last]
* search
.endc
.end
