* Drift: worst at 125 C, 4 %
v1 a 0 1
.control
op
compose temperatures values -40 27 125
compose frequencies values 25.5e6 25e6 24e6
.endc
.include @ROOT@/benches/measure/drift.ctl
.control
echo "valid = $&drift_valid"
echo "drift = $&drift_pct"
echo "worst = $&drift_worst_temperature"
.endc
.end
