* Switch time constants with their capacitors
* Each kind closes at 20 ns onto a 100 mV step. tau is read from the gate's 50% point, so it includes the turn-on.

vdda vdda 0 {vdd}
vclk clkraw 0 pulse(0 {vdd} 20n 0.1n 0.1n 20n 100n)
rclk clkraw clock 50
cclk clock 0 20f
vclkb clkbraw 0 pulse({vdd} 0 20n 0.1n 0.1n 20n 100n)
rclkb clkbraw clockb 50

* bootstrapped, over the signal range
vb1 b1 0 0.45
xb1 b1 o1 clock vdda 0 switch_boot wmain=1
xc1 o1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vb2 b2 0 0.85
xb2 b2 o2 clock vdda 0 switch_boot wmain=1
xc2 o2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vb3 b3 0 1.2
xb3 b3 o3 clock vdda 0 switch_boot wmain=1
xc3 o3 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* same sizes as the switches in integrator1 and adder
vb4 b4 0 0.35
xs4 b4 clock o4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 o4 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vb5 b5 0 0.45
xs5 b5 clock o5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 o5 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vb6 b6 0 1.2
xs6 b6 clockb o6 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6 o6 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vb7 b7 0 0.85
xs7 b7 clock o7 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs7p b7 clockb o7 vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc7 o7 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ic v(o1)=0.35 v(o2)=0.75 v(o3)=1.1 v(o4)=0.25 v(o5)=0.35 v(o6)=1.1 v(o7)=0.75

.control
set num_threads=1
save clock clockb o1 o2 o3 o4 o5 o6 o7
tran 5p 30n
let worst = 0
foreach k 1 2 3 4 5 6 7
  let target = v(o$k)[0] + 0.0632
  meas tran tcross when v(o$k)=$&target cross=1
  let tau = (tcross - 20.05e-9)*1e9
  if tau > worst
    let worst = tau
  end
end
echo "tau_ns = $&worst"
.endc
.end
