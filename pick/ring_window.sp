* Rawtick ring candidates: overlap window of one stage's switches
@HEADER@
.include @STAGE@
.temp @TEMP@

vreg vreg 0 @VREG@
vctrl vctrl 0 @VCTRL@
vin in 0 0
vout out 0 @MIDDLE@
xstage vreg vctrl in outp outn 0 rawtick_stage

* ammeters: positive for current into the held output from the PMOS switch and
* out of it into the NMOS switch
vsense_p outp out 0
vsense_n out outn 0

.control
set num_threads=1
dc vin 0 @VREG@ 1m
let current_p = i(vsense_p)
let current_n = i(vsense_n)
* starved currents with the switch fully on, at the ends of the sweep
let starved_p = current_p[0]
let starved_n = current_n[length(current_n) - 1]
let level_p = 0.1 * starved_p
let level_n = 0.1 * starved_n
let v_p = -1
let v_n = -1
meas dc v_n when current_n=$&level_n rise=1
meas dc v_p when current_p=$&level_p fall=1

* A switch still above its level at the end of the sweep leaves the window open on
* that side: the window is then at least the swept range, and flagged
let clipped = 0
if v_n < 0
  if current_n[0] > level_n
    let v_n = 0
    let clipped = 1
  end
end
if v_p < 0
  if current_p[length(current_p) - 1] > level_p
    let v_p = @VREG@
    let clipped = 1
  end
end
if v_n < 0
  echo stagewindow failed
else
  if v_p < 0
    echo stagewindow failed
  else
    echo stagewindow $&v_n $&v_p $&starved_p $&starved_n $&clipped
  end
end
.endc
.end
