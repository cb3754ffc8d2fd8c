abbwake frequency trim: the FTRIM carries at 1.2 V and 27 C, and at the corner's own supply and temperature
* gear with steps of 2 ns at most, because a longer step into a trip stalls the solver
.options method=gear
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

* one rising data edge once the bias has settled
vdata datalevel 0 pwl(0 0 1.2u 0 1.202u {vdd})
rdata datalevel data 1k

* static pins
vstop stoplevel 0 0
rstop stoplevel stop 10k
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

* temperature readout for the control block
btemp temperature 0 v=temper

.control
set num_threads=1
set noinit
save v(clk) v(temperature)

* corner supply and temperature
let supply = @vsupply[dc]
set vcorner = $&supply
tran 1n 2n
let celsius = v(temperature)[0]
set tcorner = $&celsius

* the trim conditions first, then the corner's own where they differ
* each figure is the worse of the two sweeps
set stepmax = 0
set downmin = 1e3
set upmin = 1e3
set pass = 1
while $pass le 2
  if $pass eq 1
    set vrun = 1.2
    set trun = 27
  else
    set vrun = $vcorner
    set trun = $tcorner
  end

  * code 32 first, to size every later run
  alterparam vdd=$vrun
  alterparam code=32
  reset
  option temp=$trun
  tran 2n 14u
  meas tran rise1 when v(clk)=0.6 rise=1
  meas tran rise2 when v(clk)=0.6 rise=2
  let frequency = 1 / (rise2 - rise1)
  let period = rise2 - rise1
  set period32 = $&period
  set f32 = $&frequency

  * each bit makes its largest relative step where it first turns on, at the smallest capacitance,
  * so only the codes either side of each carry are run, and the ends for the reach
  set previouscode = -2
  set previous = 0
  set lowest = 1e12
  set highest = 0
  foreach code 0 1 2 3 4 7 8 15 16 31 32 63
    if $code eq 32
      set frequency = $f32
    else
      alterparam code=$code
      reset
      option temp=$trun
      let stop = 1.4u + 1.7 * $period32 * (33 + $code) / 65
      tran 2n $&stop
      meas tran rise1 when v(clk)=0.6 rise=1
      meas tran rise2 when v(clk)=0.6 rise=2
      let frequency = 1 / (rise2 - rise1)
      set frequency = $&frequency
    end
    let adjacent = $previouscode + 1
    if $code eq $&adjacent
      let step = 100 * abs($previous - $frequency) / $previous
      if step gt $stepmax
        set stepmax = $&step
      end
    end
    if $frequency lt $lowest
      set lowest = $frequency
    end
    if $frequency gt $highest
      set highest = $frequency
    end
    echo "code $code frequency $frequency at $vrun V and $trun C"
    set previouscode = $code
    set previous = $frequency
  end
  let down = 100 * (1 - $lowest / $f32)
  let up = 100 * ($highest / $f32 - 1)
  if down lt $downmin
    set downmin = $&down
  end
  if up lt $upmin
    set upmin = $&up
  end

  if $vcorner eq 1.2
    if $tcorner eq 27
      break
    end
  end
  let nextpass = $pass + 1
  set pass = $&nextpass
end
let step_max_pct = $stepmax
let range_down_pct = $downmin
let range_up_pct = $upmin
print step_max_pct range_down_pct range_up_pct
.endc
.end
