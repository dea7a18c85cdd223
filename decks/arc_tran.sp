* taildelay arc transient
.lib "{{models}}" tt
.temp 25
.include "{{netlist}}"
.options {{options}}

* cell under test
xdut {{ports}} {{cell}}

* supplies
{{supplies}}

* inputs
{{sources}}

* loads
{{loads}}

.control
set wr_singlescale
set wr_vecnames
save {{saves}}
repeat {{repeats}}
tran {{step}} {{stop}} 0 {{max_step}}
rusage trantime
end
wrdata {{output}} {{saves}}
quit
.endc
.end
