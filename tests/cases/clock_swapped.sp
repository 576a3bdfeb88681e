* Known clock inverted: 24 MHz, 60 % duty
vclk clk 0 pulse(1.8 0 50n 1n 1n 15.666n 41.666n)
.control
set num_threads=1
tran 0.05n 1.2u
compose clock_from values 100n
compose clock_to values 1.1u
let threshold = 0.9
let nominal = 25e6
.endc
.include @ROOT@/benches/measure/clock.ctl
.include @ROOT@/tests/cases/clock_print.ctl
.end
