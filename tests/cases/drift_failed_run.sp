* Drift: a run with no frequency
v1 a 0 1
.control
op
compose temperatures values -40 27 125
compose frequencies values 24e6 25e6 0
.endc
.include @ROOT@/benches/measure/drift.ctl
.control
echo "valid = $&drift_valid"
echo "drift = $&drift_pct"
echo "worst = $&drift_worst_temperature"
.endc
.end
