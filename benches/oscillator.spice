abbwake oscillator: trim at 1.2 V and 27 C, then error and start at the corner's supply and temperature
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
save v(clk) v(data) v(temperature)

* corner supply and temperature
let supply = @vsupply[dc]
set vcorner = $&supply
tran 1n 2n
let celsius = v(temperature)[0]
set tcorner = $&celsius

* untrimmed ramp period at 1.2 V and 27 C
alterparam vdd=1.2
alterparam code=32
reset
option temp=27
tran 2n 14u
meas tran rise1 when v(clk)=0.6 rise=1
meas tran rise2 when v(clk)=0.6 rise=2
let period = rise2 - rise1
set period32 = $&period

* linear prediction of the code, C(k) proportional to 33 + k units, parasitics included
let guess = floor((33 + 32) * 5u / $period32 - 33 + 0.5)
if guess < 0
  let guess = 0
end
if guess > 63
  let guess = 63
end
set code = $&guess
set direction = 0
set best = -1
set besterror = 1e9
set steps = 0

* walk from the prediction while the error falls
while $steps < 8
  alterparam code=$code
  reset
  option temp=27
  let stop = 1.4u + 1.7 * $period32 * (33 + $code) / 65
  tran 2n $&stop
  meas tran rise1 when v(clk)=0.6 rise=1
  meas tran rise2 when v(clk)=0.6 rise=2
  let frequency = 1 / (rise2 - rise1)
  let error = abs(frequency - 200k)
  if error < $besterror
    set besterror = $&error
    set best = $code
  else
    break
  end
  if $direction = 0
    if frequency > 200k
      set direction = 1
    else
      set direction = -1
    end
  end
  let next = $code + $direction
  if next < 0
    break
  end
  if next > 63
    break
  end
  set code = $&next
  let count = $steps + 1
  set steps = $&count
end

* check at the corner's own supply and temperature
alterparam vdd=$vcorner
alterparam code=$best
reset
option temp=$tcorner
tran 2n 21u
let half = $vcorner / 2
meas tran edge when v(data)=$&half rise=1
meas tran first when v(clk)=$&half rise=1
meas tran fourth when v(clk)=$&half rise=4
let frequency = 3 / (fourth - first)
let error_pct = 100 * abs(frequency - 200k) / 200k
let first_edge_ui = (first - edge) / 5u
echo "ftrim_code = $best"
print error_pct first_edge_ui
.endc
.end
