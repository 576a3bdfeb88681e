* Prints the clock figures of a test deck
.control
echo "cycles = $&clock_cycles"
echo "frequency = $&clock_frequency"
echo "frequency_error = $&clock_frequency_error"
echo "duty_error = $&clock_duty_error"
echo "duty_worst = $&clock_duty_worst"
.endc
