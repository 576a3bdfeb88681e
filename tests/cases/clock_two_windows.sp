* Two windows over the same four cycles: 44 ns in the second window only
vclk clk 0 pwl(0 0 10n 0 10.1n 1.8 32.1n 1.8 32.2n 0 54n 0 54.1n 1.8 74.1n 1.8 74.2n 0 94n 0 94.1n 1.8 115.1n 1.8 115.2n 0 136n 0 136.1n 1.8 156.1n 1.8 156.2n 0 176n 0 176.1n 1.8 196n 1.8 196.1n 0)
.control
set num_threads=1
tran 0.01n 200n
compose clock_from values 50n 5n
compose clock_to values 180n 60n
let threshold = 0.9
let nominal = 25e6
.endc
.include @ROOT@/benches/measure/clock.ctl
.include @ROOT@/tests/cases/clock_print.ctl
.end
