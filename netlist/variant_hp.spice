* High-power variant: network values and the core's estimated lines
.include networks_hp.spice
.include wires_hp.spice

* stages the benches probe (4 is the pair's second half); the core's nets
* go by their schematic names
.param stages=4 drawn=0
.csparam stages={stages}
.csparam drawn={drawn}
