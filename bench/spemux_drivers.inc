* Spemux frame drivers

* supply ramp
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* reference and bias with their source impedances
vvcm vcm_source 0 0.7
rvcm vcm_source vcm 100
ibias vdd ibias 10u
ribias vdd ibias 10meg

* clock, 50 ns HOLD pulses and the power-on RESET, from 50 Ohm drivers
vclk clk_source 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2-tedge} {period})
vhold hold_source 0 pulse(0 {vdd} {thold} {tedge} {tedge} 50n {hold_spacing})
vreset reset_source 0 pwl(0 0 {tramp} {vdd} {treset} {vdd} {treset+tedge} 0)
rclk clk_source clk 50
rhold hold_source hold 50
rreset reset_source reset 50
