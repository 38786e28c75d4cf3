* Bench environment of the whole modulator: supplies, clock, references, bias and input
* Parameters: vid (differential DC input), amplitude, frequency and phase in degrees (sine on top
* of it, its phase taken at t = 0).

* supplies ramp up over two clock cycles
vvdda vdda_source 0 pwl(0 0 100n {vdd})
rvdda vdda_source vdda 0.5
vvddd vddd_source 0 pwl(0 0 100n {vdd})
rvddd vddd_source vddd 0.5

* 20 MHz clock, 0.2 ns edges, 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50

* reset released after the first latch edge once the supplies are up
vrst rst_source 0 pwl(0 0 130n 0 130.2n {vdd})
rrst rst_source rst_n 50

* references with their output resistance
vvrefp vrefp_source 0 pwl(0 0 100n 1.2)
rvrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 pwl(0 0 100n 0.4)
rvrefn vrefn_source vrefn 10
vvcm vcm_source 0 pwl(0 0 100n 0.8)
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 pwl(0 0 100n 0.3)
rvcmi vcmi_source vcmi 10

* bias current, 10 uA with 1 Mohm source resistance
iibias vdda ibias pwl(0 0 100n 10u)
ribias vdda ibias 1meg

* input around vcm, 50 ohm each side
vinp vinp_source 0 dc {0.8 + vid/2} sin({0.8 + vid/2} {amplitude/2} {frequency} 0 0 {phase})
rinp vinp_source vinp 50
vinn vinn_source 0 dc {0.8 - vid/2} sin({0.8 - vid/2} {-amplitude/2} {frequency} 0 0 {phase})
rinn vinn_source vinn 50

xdut vinp vinn clk rst_n ibias vrefp vrefn vcm vcmi q1 q2 q3 q4 vdda vddd 0 modulator
