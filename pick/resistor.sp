* Rawtick pick: res_high_po ends at the chain's width, from two lengths
* models of the corner, as the sign-off loads them
@HEADER@
.temp 30

* 1 V across each; tnom of the body is 30 C and the head has no temperature coefficient
vshort short 0 1
vlong long 0 1
xshort short 0 0 sky130_fd_pr__res_high_po w=@WIDTH@ l=@SHORT@
xlong long 0 0 sky130_fd_pr__res_high_po w=@WIDTH@ l=@LONG@

.control
set num_threads=1
op
let rshort = -1 / i(vshort)
let rlong = -1 / i(vlong)
echo pick resistor 30 $&rshort $&rlong
.endc
.end
