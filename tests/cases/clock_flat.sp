* No clock at all
vclk clk 0 0
.control
set num_threads=1
tran 1n 200n
compose clock_from values 5n
compose clock_to values 180n
let threshold = 0.9
let nominal = 25e6
.endc
.include @ROOT@/benches/measure/clock.ctl
.include @ROOT@/tests/cases/clock_print.ctl
.end
