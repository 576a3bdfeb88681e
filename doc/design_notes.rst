Design notes
============

Failures met while building the first cut, and what fixed them. Figures are
from the schematic in plain ngspice runs unless a bench is named.

Ring stalls with lvt inverter PMOS
----------------------------------

The first ring used pfet_01v8_lvt W = 2 um, L = 1 um and nfet_01v8 W = 1 um,
L = 1 um as the inverter pair inside the starving devices. At tt, 27 C and
VCTRL = 0.30 V its amplitude shrank from 0.13 to 1.07 V towards 0.29 to 1.07 V
over 4 us and the frequency drifted with it. With thresholds of 0.45 V and
0.52 V against a 1.5 V rail, both inverter devices conduct over half of the
swing, so the two starving currents cancel at the output and the stage has
little gain. Standard-Vt devices (pfet_01v8 W = 4 um, nfet_01v8 W = 2 um, both
L = 0.35 um) leave almost no input range where both conduct. Every ring run
of ``make pick`` (three VCTRL values at each of seven temperatures, tt)
now oscillates, at 18 to 30 MHz.
