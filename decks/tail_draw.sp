* taildelay tail draws
.lib "{{models}}" {{section}}
.temp 25
.include "{{netlist}}"
.options seed={{seed}}

* cells under test, drawn by the kit in this order
{{instances}}

* supplies
vsupply_vpwr vpwr 0 {{supply}}
vsupply_vpb vpb 0 {{supply}}
vsupply_vgnd vgnd 0 0
vsupply_vnb vnb 0 0
.end
