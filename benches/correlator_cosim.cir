correlator co-simulation, a false start then the signature 10010010, four runs

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/cells/correlator.spice

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* static pins through 10 kohm: SIG[7:0] = 8'b01001001, LEN40 = 0, TOL = 0
rsig0 high sig0 10k
rsig1 0 sig1 10k
rsig2 0 sig2 10k
rsig3 high sig3 10k
rsig4 0 sig4 10k
rsig5 0 sig5 10k
rsig6 high sig6 10k
rsig7 0 sig7 10k
rsig8 0 sig8 10k
rsig9 0 sig9 10k
rsig10 0 sig10 10k
rsig11 0 sig11 10k
rsig12 0 sig12 10k
rsig13 0 sig13 10k
rsig14 0 sig14 10k
rsig15 0 sig15 10k
rsig16 0 sig16 10k
rsig17 0 sig17 10k
rsig18 0 sig18 10k
rsig19 0 sig19 10k
rsig20 0 sig20 10k
rsig21 0 sig21 10k
rsig22 0 sig22 10k
rsig23 0 sig23 10k
rsig24 0 sig24 10k
rsig25 0 sig25 10k
rsig26 0 sig26 10k
rsig27 0 sig27 10k
rsig28 0 sig28 10k
rsig29 0 sig29 10k
rsig30 0 sig30 10k
rsig31 0 sig31 10k
rsig32 0 sig32 10k
rsig33 0 sig33 10k
rsig34 0 sig34 10k
rsig35 0 sig35 10k
rsig36 0 sig36 10k
rsig37 0 sig37 10k
rsig38 0 sig38 10k
rsig39 0 sig39 10k
rlen40 0 len40 10k
rtol0 0 tol0 10k
rtol1 0 tol1 10k
rtol2 0 tol2 10k

* power-down for the first 2 us
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pd_src pd 10k

* data, start and bit clock
* the false start at 10 us is wrong in its second bit, so STOP rises at 17.5 us,
* and the frame at 30 us ends on the clock edge at 67.5 us
vdata data_src 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0 30u 0 30.01u {vdd}
+ 35u {vdd} 35.01u 0 45u 0 45.01u {vdd} 50u {vdd} 50.01u 0 60u 0 60.01u {vdd} 65u {vdd}
+ 65.01u 0)
vstart start_src 0 pwl(0 0 10u 0 10.01u {vdd} 10.03u {vdd} 10.04u 0 30u 0 30.01u {vdd}
+ 30.03u {vdd} 30.04u 0)
vclk clk_src 0 pwl(0 0 12.5u 0 12.51u {vdd} 15u {vdd} 15.01u 0 17.5u 0 17.51u {vdd}
+ 20u {vdd} 20.01u 0 32.5u 0 32.51u {vdd} 35u {vdd} 35.01u 0 37.5u 0 37.51u {vdd}
+ 40u {vdd} 40.01u 0 42.5u 0 42.51u {vdd} 45u {vdd} 45.01u 0 47.5u 0 47.51u {vdd}
+ 50u {vdd} 50.01u 0 52.5u 0 52.51u {vdd} 55u {vdd} 55.01u 0 57.5u 0 57.51u {vdd}
+ 60u {vdd} 60.01u 0 62.5u 0 62.51u {vdd} 65u {vdd} 65.01u 0 67.5u 0 67.51u {vdd}
+ 70u {vdd} 70.01u 0)
rdata data_src data 1k
rstart start_src start 1k
rclk clk_src clk 1k

xdut vdd 0 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 sig10 sig11 sig12 sig13
+ sig14 sig15 sig16 sig17 sig18 sig19 sig20 sig21 sig22 sig23 sig24 sig25 sig26 sig27
+ sig28 sig29 sig30 sig31 sig32 sig33 sig34 sig35 sig36 sig37 sig38 sig39
+ len40 tol0 tol1 tol2 pd start clk data stop wake correlator
cstop stop 0 5f
cwake wake 0 5f

.control
set num_threads=1
save v(stop) v(wake)
set failures = 0

* one process, four runs
* every tran reloads the library and starts a fresh model with its registers at
* 0, with or without reset, and PD is asserted at the start of each run as well
foreach supply 1.2 1.2 1.08 1.32
  alterparam vdd = $supply
  reset
  tran 10n 75u
  meas tran stop_abort when v(stop)=0.6 rise=1
  meas tran stop_clear when v(stop)=0.6 fall=1
  meas tran stop_end when v(stop)=0.6 rise=2
  meas tran wake_rise when v(wake)=0.6 rise=1
  meas tran wake_in_pd find v(wake) at=1u
  meas tran wake_final find v(wake) at=74u
  let outside = (stop_abort lt 17.5u) + (stop_abort gt 17.6u) + (stop_clear lt 30u)
  let outside = outside + (stop_clear gt 30.1u) + (stop_end lt 67.5u) + (stop_end gt 67.6u)
  let outside = outside + (wake_rise lt 67.5u) + (wake_rise gt 67.6u)
  let outside = outside + (wake_in_pd gt 0.1) + (wake_final lt $supply - 0.1)
  let total = $failures + outside
  set failures = "$&total"
  echo supply $supply V: STOP $&stop_abort $&stop_clear $&stop_end, WAKE $&wake_rise
end
echo "cosim_failures = $failures"
.endc
.end
