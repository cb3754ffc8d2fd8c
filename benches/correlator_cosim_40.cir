correlator co-simulation, 40-bit mode with TOL = 1

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/cells/correlator.spice

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* static pins through 10 kohm
* SIG carries 1001010011010101101010011010110101010100 first bit first, LEN40 = 1, TOL = 1
rsig0 high sig0 10k
rsig1 0 sig1 10k
rsig2 0 sig2 10k
rsig3 high sig3 10k
rsig4 0 sig4 10k
rsig5 high sig5 10k
rsig6 0 sig6 10k
rsig7 0 sig7 10k
rsig8 high sig8 10k
rsig9 high sig9 10k
rsig10 0 sig10 10k
rsig11 high sig11 10k
rsig12 0 sig12 10k
rsig13 high sig13 10k
rsig14 0 sig14 10k
rsig15 high sig15 10k
rsig16 high sig16 10k
rsig17 0 sig17 10k
rsig18 high sig18 10k
rsig19 0 sig19 10k
rsig20 high sig20 10k
rsig21 0 sig21 10k
rsig22 0 sig22 10k
rsig23 high sig23 10k
rsig24 high sig24 10k
rsig25 0 sig25 10k
rsig26 high sig26 10k
rsig27 0 sig27 10k
rsig28 high sig28 10k
rsig29 high sig29 10k
rsig30 0 sig30 10k
rsig31 high sig31 10k
rsig32 0 sig32 10k
rsig33 high sig33 10k
rsig34 0 sig34 10k
rsig35 high sig35 10k
rsig36 0 sig36 10k
rsig37 high sig37 10k
rsig38 0 sig38 10k
rsig39 0 sig39 10k
rlen40 high len40 10k
rtol0 high tol0 10k
rtol1 0 tol1 10k
rtol2 0 tol2 10k

* power-down for the first 2 us
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pd_src pd 10k

* data, start and bit clock
* the frame at 10 us is wrong in bits 5 and 9 and stops at 52.5 us, and the
* frame at 70 us is wrong in bit 20 alone and ends on the clock edge at 267.5 us
vdata data_src 0 pwl(0 0 10u 0 10.01u {vdd} 15u {vdd} 15.01u 0 25u 0 25.01u {vdd}
+ 40u {vdd} 40.01u 0 55u 0 55.01u {vdd} 60u {vdd} 60.01u 0 70u 0 70.01u {vdd} 75u {vdd}
+ 75.01u 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0 95u 0 95.01u {vdd} 100u {vdd} 100.01u 0
+ 110u 0 110.01u {vdd} 120u {vdd} 120.01u 0 125u 0 125.01u {vdd} 130u {vdd} 130.01u 0
+ 135u 0 135.01u {vdd} 140u {vdd} 140.01u 0 145u 0 145.01u {vdd} 155u {vdd} 155.01u 0
+ 160u 0 160.01u {vdd} 175u {vdd} 175.01u 0 185u 0 185.01u {vdd} 195u {vdd} 195.01u 0
+ 200u 0 200.01u {vdd} 205u {vdd} 205.01u 0 210u 0 210.01u {vdd} 220u {vdd} 220.01u 0
+ 225u 0 225.01u {vdd} 230u {vdd} 230.01u 0 235u 0 235.01u {vdd} 240u {vdd} 240.01u 0
+ 245u 0 245.01u {vdd} 250u {vdd} 250.01u 0 255u 0 255.01u {vdd} 260u {vdd} 260.01u 0)
vstart start_src 0 pwl(0 0 10u 0 10.01u {vdd} 10.03u {vdd} 10.04u 0 70u 0 70.01u {vdd}
+ 70.03u {vdd} 70.04u 0)
vclk clk_src 0 pwl(0 0 12.5u 0 12.51u {vdd} 15u {vdd} 15.01u 0 17.5u 0 17.51u {vdd}
+ 20u {vdd} 20.01u 0 22.5u 0 22.51u {vdd} 25u {vdd} 25.01u 0 27.5u 0 27.51u {vdd}
+ 30u {vdd} 30.01u 0 32.5u 0 32.51u {vdd} 35u {vdd} 35.01u 0 37.5u 0 37.51u {vdd}
+ 40u {vdd} 40.01u 0 42.5u 0 42.51u {vdd} 45u {vdd} 45.01u 0 47.5u 0 47.51u {vdd}
+ 50u {vdd} 50.01u 0 52.5u 0 52.51u {vdd} 55u {vdd} 55.01u 0 72.5u 0 72.51u {vdd}
+ 75u {vdd} 75.01u 0 77.5u 0 77.51u {vdd} 80u {vdd} 80.01u 0 82.5u 0 82.51u {vdd}
+ 85u {vdd} 85.01u 0 87.5u 0 87.51u {vdd} 90u {vdd} 90.01u 0 92.5u 0 92.51u {vdd}
+ 95u {vdd} 95.01u 0 97.5u 0 97.51u {vdd} 100u {vdd} 100.01u 0 102.5u 0 102.51u {vdd}
+ 105u {vdd} 105.01u 0 107.5u 0 107.51u {vdd} 110u {vdd} 110.01u 0 112.5u 0
+ 112.51u {vdd} 115u {vdd} 115.01u 0 117.5u 0 117.51u {vdd} 120u {vdd} 120.01u 0
+ 122.5u 0 122.51u {vdd} 125u {vdd} 125.01u 0 127.5u 0 127.51u {vdd} 130u {vdd}
+ 130.01u 0 132.5u 0 132.51u {vdd} 135u {vdd} 135.01u 0 137.5u 0 137.51u {vdd}
+ 140u {vdd} 140.01u 0 142.5u 0 142.51u {vdd} 145u {vdd} 145.01u 0 147.5u 0
+ 147.51u {vdd} 150u {vdd} 150.01u 0 152.5u 0 152.51u {vdd} 155u {vdd} 155.01u 0
+ 157.5u 0 157.51u {vdd} 160u {vdd} 160.01u 0 162.5u 0 162.51u {vdd} 165u {vdd}
+ 165.01u 0 167.5u 0 167.51u {vdd} 170u {vdd} 170.01u 0 172.5u 0 172.51u {vdd}
+ 175u {vdd} 175.01u 0 177.5u 0 177.51u {vdd} 180u {vdd} 180.01u 0 182.5u 0
+ 182.51u {vdd} 185u {vdd} 185.01u 0 187.5u 0 187.51u {vdd} 190u {vdd} 190.01u 0
+ 192.5u 0 192.51u {vdd} 195u {vdd} 195.01u 0 197.5u 0 197.51u {vdd} 200u {vdd}
+ 200.01u 0 202.5u 0 202.51u {vdd} 205u {vdd} 205.01u 0 207.5u 0 207.51u {vdd}
+ 210u {vdd} 210.01u 0 212.5u 0 212.51u {vdd} 215u {vdd} 215.01u 0 217.5u 0
+ 217.51u {vdd} 220u {vdd} 220.01u 0 222.5u 0 222.51u {vdd} 225u {vdd} 225.01u 0
+ 227.5u 0 227.51u {vdd} 230u {vdd} 230.01u 0 232.5u 0 232.51u {vdd} 235u {vdd}
+ 235.01u 0 237.5u 0 237.51u {vdd} 240u {vdd} 240.01u 0 242.5u 0 242.51u {vdd}
+ 245u {vdd} 245.01u 0 247.5u 0 247.51u {vdd} 250u {vdd} 250.01u 0 252.5u 0
+ 252.51u {vdd} 255u {vdd} 255.01u 0 257.5u 0 257.51u {vdd} 260u {vdd} 260.01u 0
+ 262.5u 0 262.51u {vdd} 265u {vdd} 265.01u 0 267.5u 0 267.51u {vdd} 270u {vdd}
+ 270.01u 0)
rdata data_src data 1k
rstart start_src start 1k
rclk clk_src clk 1k

xdut vdd 0 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 sig10 sig11 sig12 sig13
+ sig14 sig15 sig16 sig17 sig18 sig19 sig20 sig21 sig22 sig23 sig24 sig25 sig26 sig27
+ sig28 sig29 sig30 sig31 sig32 sig33 sig34 sig35 sig36 sig37 sig38 sig39 len40 tol0
+ tol1 tol2 pd start clk data stop wake correlator
cstop stop 0 5f
cwake wake 0 5f

.control
set num_threads=1
save v(stop) v(wake)
tran 10n 275u
meas tran stop_abort when v(stop)=0.6 rise=1
meas tran stop_clear when v(stop)=0.6 fall=1
meas tran stop_end when v(stop)=0.6 rise=2
meas tran wake_rise when v(wake)=0.6 rise=1
let outside = (stop_abort lt 52.5u) + (stop_abort gt 52.6u) + (stop_clear lt 70u)
let outside = outside + (stop_clear gt 70.1u) + (stop_end lt 267.5u) + (stop_end gt 267.6u)
let outside = outside + (wake_rise lt 267.5u) + (wake_rise gt 267.6u)
echo STOP $&stop_abort $&stop_clear $&stop_end, WAKE $&wake_rise
echo "cosim_failures = $&outside"
.endc
.end
