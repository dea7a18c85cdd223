* taildelay constraint trial
.lib "{{models}}" {{section}}
.temp 25
.include "{{netlist}}"
.options klu method=gear reltol=1e-4 chgtol=1e-16{{seed}}

* cell under test
xdut {{ports}} {{cell}}

* supplies
vsupply_vpwr vpwr 0 {{supply}}
vsupply_vpb vpb 0 {{supply}}
vsupply_vgnd vgnd 0 0
vsupply_vnb vnb 0 0

* inputs, each replaced by alter before a trial
{{sources}}

* loads
{{loads}}

.save {{saves}}
.end
