* ============================================================================
* frontier.inc
* Tank blocks apart, with extra current drawn from the core
* ============================================================================
* The sinks stand in for more tail legs, so the core's negative conductance
* can be read against its current at the macro's operating point.

.include benches/blocks.inc
.param extra = 0
iextp  ep  0  dc {extra}
iextn  en  0  dc {extra}
