* taildelay table check at single biases
.lib "{{models}}" tt
.temp 25
.options abstol=1e-15 reltol=1e-6 vntol=1e-9

* devices under test, each on its own drain, gate and bulk sources, source at ground
{{devices}}

.control
set filetype=binary
{{points}}
quit
.endc
.end
