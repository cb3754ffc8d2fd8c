abbwake clock_edges: CLK rises against DATA's falling slopes and realigning edges, under three integration settings

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref 1u
riref vdd iref 10meg
ciref vdd iref 1p

* power-down released at 0.1 us, so the run latch starts cleared
vpd pdlevel 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
rpd pdlevel pd 10k
xbias vdd 0 iref pd pdb nb pb bias

* data, one rising edge here; the control section replaces the waveform with the whole sequence
vdata datalevel 0 pwl(0 0 1.2u 0 1.202u {vdd})
rdata datalevel data 1k
cdata data 0 5f

* static pins, ftrim code 32
vstop stoplevel 0 0
rstop stoplevel stop 10k
vlow triml 0 0
vhigh trimh 0 {vdd}
rtrim0 triml trim0 10k
rtrim1 triml trim1 10k
rtrim2 triml trim2 10k
rtrim3 triml trim3 10k
rtrim4 triml trim4 10k
rtrim5 trimh trim5 10k

xosc vdd 0 data stop pd pdb nb pb trim0 trim1 trim2 trim3 trim4 trim5 start clk relaxosc

* correlator inputs
cclk clk 0 5f
cstart start 0 5f

.control
set num_threads=1
set noinit
set wr_singlescale
set wr_vecnames
save v(data) v(clk)

* period and first-edge latency, to place the events
let supply = @vsupply[dc]
let half = supply / 2
option method=trap trtol=1 reltol=1e-4
tran 20n 20u 0 5n
meas tran edge when v(data)=$&half rise=1
meas tran first when v(clk)=$&half rise=1
meas tran second when v(clk)=$&half rise=2
let period = second - first
let latency = first - edge

* sequence of data transitions, rising and falling in turn
* three phases, three fall times and shifts in 50 ns steps keep a run near 5 CPU minutes, because every
* microsecond of sequence costs about 1 CPU second over the three settings at the 5 ns and 2 ns steps
compose phases values 0.02 0.5 0.95
compose slopes values 1n 100n 1u
let shifts = 50n * (vector(11) - 5)
let sharp = 2n
let total = 4 + 2 * length(phases) * length(slopes) + 2 * (length(shifts) + 1)
let starts = vector(total)
let widths = vector(total)
echo "supply $&supply" > clock_edges_plan.txt

* start from idle, then a clean realigning edge and three bits high for the reference
let rise = 1.2u
let starts[0] = rise
let widths[0] = sharp
let starts[1] = rise + latency + 0.75 * period
let widths[1] = sharp
echo "window start" >> clock_edges_plan.txt
let rise = rise + latency + 1.75 * period
let starts[2] = rise
let widths[2] = sharp
let starts[3] = rise + latency + 2.5 * period
let widths[3] = sharp
let next = rise + latency + 2.75 * period
let k = 4
echo "window reference" >> clock_edges_plan.txt

* falling edges after a clock rise; each next rise comes a quarter period from the trips of either form
let i = 0
while i < length(slopes)
  let j = 0
  while j < length(phases)
    let rise = next
    let phase = phases[j]
    let slope = slopes[i]
    let starts[k] = rise
    let widths[k] = sharp
    let starts[k + 1] = rise + latency + phase * period
    let widths[k + 1] = slope
    let k = k + 2
    let next = rise + latency + 1.75 * period
    let nanoseconds = slope / 1n
    echo "window fall of $&nanoseconds ns, $&phase periods after a clock rise" >> clock_edges_plan.txt
    let j = j + 1
  end
  let i = i + 1
end

* realigning edges two periods apart plus a shift, on a trip of the half-bit form (design review, R25)
let j = 0
while j <= length(shifts)
  let rise = next
  let starts[k] = rise
  let widths[k] = sharp
  let starts[k + 1] = rise + latency + 0.75 * period
  let widths[k + 1] = sharp
  let k = k + 2
  if j < length(shifts)
    let shift = shifts[j]
    let next = rise + 2 * period + shift
    let nanoseconds = shift / 1n
    echo "window ends on a rise shifted by $&nanoseconds ns" >> clock_edges_plan.txt
  else
    echo "window clock after the last shifted rise" >> clock_edges_plan.txt
  end
  let j = j + 1
end

* a variable, because each transient makes a new current plot; a whole microsecond prints exactly
let finish = ceil((rise + latency + 1.5 * period) / 1u) * 1u
set finish = $&finish
echo "stop $finish" >> clock_edges_plan.txt

* piecewise-linear points from the transitions
let points = vector(2 + 4 * total) * 0
let m = 0
while m < total
  let rising = 1 - (m - 2 * floor(m / 2))
  let points[2 + 4 * m] = starts[m]
  let points[3 + 4 * m] = supply * (1 - rising)
  let points[4 + 4 * m] = starts[m] + widths[m]
  let points[5 + 4 * m] = supply * rising
  let m = m + 1
end
alter @vdata[pwl] = points

* receiver deck's check, with its largest step of 5 ns; a deck without xspice would keep trtol 7,
* so it is set here
option method=trap trtol=1 reltol=3e-4
echo trtol_receiver = $trtol
tran 0.5n $finish 0 5n
wrdata clock_edges_receiver.txt v(data) v(clk)

* trims' setting: trap at trtol 1, reltol 1e-4 and a largest step of 5 ns, as in the receiver deck
option method=trap trtol=1 reltol=1e-4
echo trtol_trims = $trtol
tran 20n $finish 0 5n
wrdata clock_edges_trims.txt v(data) v(clk)

* oscillator bench's own setting
option method=gear trtol=7 reltol=1e-4
echo trtol_fine = $trtol
tran 2n $finish 0 2n
wrdata clock_edges_fine.txt v(data) v(clk)
.endc
.end
