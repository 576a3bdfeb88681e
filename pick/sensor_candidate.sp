* Rawtick sensor candidates: VPS against VTHRM
@HEADER@
@MODELS@
.include @SENSOR@
.temp @TEMP@

vthrm vthrm 0 2.3
xsensor vthrm vps 0 sensor

.control
set num_threads=1
dc vthrm 1.8 2.9 0.05
echo sensorrun vthrm $&v(vthrm)
echo sensorrun vps $&v(vps)
.endc
.end
