* taildelay response sweep: drain current with one drawn parameter shifted
.lib "{{models}}" tt
.temp 25
.options abstol=1e-15 reltol=1e-6 vntol=1e-9

* bias sources; p devices see the mirrored voltages
vg g 0 0
vd d 0 0
vb b 0 0
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1

* devices under test, source at ground
{{devices}}

.control
set filetype=binary
{{sweeps}}
quit
.endc
.end
