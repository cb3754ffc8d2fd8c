abbwake oscillator step: edge sequence under trapezoidal integration at truncation tolerance 3 and at half the step
.options method=trap
.param code=32
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)-2*floor(code/64)'

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref 1u
riref vdd iref 10meg
ciref vdd iref 1p

* power-down released at 0.1 us, so the run latch starts cleared
vpd pdlevel 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
rpd pdlevel pd 10k
xbias vdd 0 iref pd pdb nb pb bias

* frame start at 2 us, a realigning edge 2.6 bits later, stop at 27 us
vdata datalevel 0 pwl(0 0 2u 0 2.002u {vdd} 4.5u {vdd} 4.502u 0 15u 0 15.002u {vdd} 17.5u {vdd} 17.502u 0)
rdata datalevel data 1k
vstop stop 0 pwl(0 0 27u 0 27.0002u {vdd} 28u {vdd} 28.0002u 0)

* static pins
vtrim0 trimlevel0 0 {vdd*b0}
rtrim0 trimlevel0 trim0 10k
vtrim1 trimlevel1 0 {vdd*b1}
rtrim1 trimlevel1 trim1 10k
vtrim2 trimlevel2 0 {vdd*b2}
rtrim2 trimlevel2 trim2 10k
vtrim3 trimlevel3 0 {vdd*b3}
rtrim3 trimlevel3 trim3 10k
vtrim4 trimlevel4 0 {vdd*b4}
rtrim4 trimlevel4 trim4 10k
vtrim5 trimlevel5 0 {vdd*b5}
rtrim5 trimlevel5 trim5 10k

xosc vdd 0 data stop pd pdb nb pb trim0 trim1 trim2 trim3 trim4 trim5 start clk relaxosc

* correlator inputs
cclk clk 0 5f
cstart start 0 5f

.control
set num_threads=1
save v(clk) v(start) v(data)

* the receiver's setting, then trtol 3/8, which halves the trapezoidal step
option trtol=3
tran 1n 29u
set coarse = $curplot
option trtol=0.375
tran 1n 29u
set fine = $curplot

* edge counts in each run
setplot $coarse
let half = @vsupply[dc] / 2
let clkhigh = v(clk) gt half
let starthigh = v(start) gt half
let last = length(clkhigh) - 1
let clkstep = clkhigh[1,last] - clkhigh[0,last-1]
let startstep = starthigh[1,last] - starthigh[0,last-1]
let rises = mean(clkstep gt 0) * length(clkstep)
let falls = mean(clkstep lt 0) * length(clkstep)
let starts = mean(startstep gt 0) * length(startstep)
set coarserises = $&rises
set coarsefalls = $&falls
set coarsestarts = $&starts
setplot $fine
let half = @vsupply[dc] / 2
let clkhigh = v(clk) gt half
let starthigh = v(start) gt half
let last = length(clkhigh) - 1
let clkstep = clkhigh[1,last] - clkhigh[0,last-1]
let startstep = starthigh[1,last] - starthigh[0,last-1]
let rises = mean(clkstep gt 0) * length(clkstep)
let falls = mean(clkstep lt 0) * length(clkstep)
let starts = mean(startstep gt 0) * length(startstep)
set finerises = $&rises
set finefalls = $&falls
set finestarts = $&starts
set level = $&half

* each edge of the coarse run against the same edge of the fine run
set same = 1
set shift = 0
if $coarserises ne $finerises
  set same = 0
end
if $coarsefalls ne $finefalls
  set same = 0
end
if $coarsestarts ne $finestarts
  set same = 0
end
if $same eq 1
  foreach edge rise fall
    if $edge eq rise
      set count = $finerises
    else
      set count = $finefalls
    end
    set index = 1
    while $index le $count
      setplot $coarse
      meas tran coarsetime when v(clk)=$level $edge=$index
      set tcoarse = $&coarsetime
      setplot $fine
      meas tran finetime when v(clk)=$level $edge=$index
      let difference = abs(finetime - $tcoarse) * 1e9
      echo "clk $edge $index at $tcoarse s, moved by $&difference ns at half the step"
      if difference gt $shift
        set shift = $&difference
      end
      let next = $index + 1
      set index = $&next
    end
  end
  if $shift gt 10
    set same = 0
  end
end
setplot $fine
let clk_rises = $finerises
let clk_falls = $finefalls
let start_pulses = $finestarts
let edge_shift_ns = $shift
let same_edges = $same
print clk_rises clk_falls start_pulses edge_shift_ns same_edges
.endc
.end
