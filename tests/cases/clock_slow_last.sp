* Four cycles at 1.8 V: 40 ns, 42, 40, 44 ns (duty 50 %)
vclk clk 0 pwl(0 0 10n 0 10.1n 1.8 30.1n 1.8 30.2n 0 50n 0 50.1n 1.8 71.1n 1.8 71.2n 0 92n 0 92.1n 1.8 112.1n 1.8 112.2n 0 132n 0 132.1n 1.8 154.1n 1.8 154.2n 0 176n 0 176.1n 1.8 196n 1.8 196.1n 0)
.control
set num_threads=1
tran 0.01n 200n
compose clock_from values 5n
compose clock_to values 180n
let threshold = 0.9
let nominal = 25e6
.endc
.include @ROOT@/benches/measure/clock.ctl
.include @ROOT@/tests/cases/clock_print.ctl
.end
