* Base variant: network values and the drawn core's lines
.include networks.spice
.include ../build/layout/pa_core.wires.spice

* stages the benches probe; the core's nets go by their extracted names
.param stages=3 drawn=1
.csparam stages={stages}
.csparam drawn={drawn}
