* Shurra bench environment: the die's supply feed, grounds, lines, pads and reference
*
* Every bench of the whole amplifier instantiates bench_env once, and the
* top level takes its core as pa_core_wired. Node 0 is the die's ground
* plane; supply is the ideal source the bench provides.

* Returns of the core's grounds to the plane: each ground is its own net and
* pin, on its own vias. Each return is the drawn run from the devices to the
* pin (the variant's wires file: build/layout/pa_core.wires.spice from
* layout/pa_core.tcl, or the estimates of netlist/wires_hp.spice) in series
* with the pin's joint to the plane and 20 mohm. A device ground's pin is a
* band along its stage's top edge that the plane meets along its length, so
* its joint adds nothing (ldevice); the narrower pins of the decoupling
* grounds, VSSB and VSUB join through 5 pH. make ground sweeps ldevice and
* ldecap, the integration rules the datasheet states.
.param ldevice=0 ldecap=5p lreturn=5p rreturn=20m
.param lvssb={lreturn} lvsub={lreturn}

.subckt bench_env supply vcc rfin rfout gin gout gret iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub ramp=0

Xfeed supply vcc supply_feed

* each RF port's pad ground, joined to the plane through the pad vias;
* gret is 0 except where a bench inserts a shared return
Lgin gin gin_via 10p
Rgin gin_via gret 20m
Lgout gout gout_via 10p
Rgout gout_via gret 20m

Xreturns vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub core_returns

* pad capacitance at both RF pads
Xpadin rfin gin cparasitic c=30f
Xpadout rfout gout cparasitic c=30f

Xiref iref iref_source ramp={ramp}
.ends bench_env

* device grounds (emitters, held bases, bias), decoupling grounds (vccd
* decaps), the VCC decoupling and damper, and the substrate
.subckt core_returns vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub
Xvss1 vss1 ground_return ind={lret_vss1} joint={ldevice}
Xvss2 vss2 ground_return ind={lret_vss2} joint={ldevice}
Xvss3 vss3 ground_return ind={lret_vss3} joint={ldevice}
Xvssdec1 vssdec1 ground_return ind={lret_vssdec1} joint={ldecap}
Xvssdec2 vssdec2 ground_return ind={lret_vssdec2} joint={ldecap}
Xvssdec3 vssdec3 ground_return ind={lret_vssdec3} joint={ldecap}
Xvssb vssb ground_return ind={lret_vssb} joint={lvssb}
Xvsub vsub ground_return ind={lret_vsub} joint={lvsub}
.ends core_returns

* the drawn run and the pin's joint in series
.subckt ground_return net ind=5p joint=0
Lreturn net via {ind + joint}
Rreturn via 0 {rreturn}
.ends ground_return

* Lines inside the drawn core from each pin to what it feeds, which Magic's
* extraction leaves out: computed by layout/pa_core.tcl from the drawn runs
* (build/layout/pa_core.wires.spice, included above). The bias, vccd and vcc
* pins hold their decoupling, so their lines run from the pin to the
* decap's plate; the DC runs beyond it carry little RF and are not modelled.
* iref carries DC alone.

.subckt pa_core_wired b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 vcc iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub
Lb1 b1 b1_line {lline_b1}
Lc1 c1 c1_line {lline_c1}
Lbias1 bias1 bias1_line {lline_bias1}
Lvccd1 vccd1 vccd1_line {lline_vccd1}
Lb2 b2 b2_line {lline_b2}
Lc2 c2 c2_line {lline_c2}
Lbias2 bias2 bias2_line {lline_bias2}
Lvccd2 vccd2 vccd2_line {lline_vccd2}
Lb3 b3 b3_line {lline_b3}
Lc3 c3 c3_line {lline_c3}
Lbias3 bias3 bias3_line {lline_bias3}
Lvccd3 vccd3 vccd3_line {lline_vccd3}
Lvcc vcc vcc_line {lline_vcc}
Xcore b1_line c1_line bias1_line vccd1_line b2_line c2_line bias2_line vccd2_line
+ b3_line c3_line bias3_line vccd3_line vcc_line iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub pa_core
.ends pa_core_wired

* The high-power core with the same lines, and each half of the pair's own
* run to the shared VSS3 and VSSDEC3 bands
.subckt pa_core_hp_wired b1 c1 bias1 vccd1 b2 c2 bias2 vccd2 b3 c3 bias3 vccd3 b4 c4 bias4 vccd4 vcc iref
+ vss1 vss2 vss3 vssdec1 vssdec2 vssdec3 vssb vsub
Lb1 b1 b1_line {lline_b1}
Lc1 c1 c1_line {lline_c1}
Lbias1 bias1 bias1_line {lline_bias1}
Lvccd1 vccd1 vccd1_line {lline_vccd1}
Lb2 b2 b2_line {lline_b2}
Lc2 c2 c2_line {lline_c2}
Lbias2 bias2 bias2_line {lline_bias2}
Lvccd2 vccd2 vccd2_line {lline_vccd2}
Lb3 b3 b3_line {lline_b3}
Lc3 c3 c3_line {lline_c3}
Lbias3 bias3 bias3_line {lline_bias3}
Lvccd3 vccd3 vccd3_line {lline_vccd3}
Lb4 b4 b4_line {lline_b4}
Lc4 c4 c4_line {lline_c4}
Lbias4 bias4 bias4_line {lline_bias4}
Lvccd4 vccd4 vccd4_line {lline_vccd4}
Lvcc vcc vcc_line {lline_vcc}
Lvss3 vss3 vss3_run {lrun_vss}
Lvss4 vss3 vss4_run {lrun_vss}
Lvssdec3 vssdec3 vssdec3_run {lrun_vssdec}
Lvssdec4 vssdec3 vssdec4_run {lrun_vssdec}
Xcore b1_line c1_line bias1_line vccd1_line b2_line c2_line bias2_line vccd2_line
+ b3_line c3_line bias3_line vccd3_line b4_line c4_line bias4_line vccd4_line vcc_line iref
+ vss1 vss2 vss3_run vss4_run vssdec1 vssdec2 vssdec3_run vssdec4_run vssb vsub pa_core_hp
.ends pa_core_hp_wired

* VCC's bond wire from the ideal supply, no closer off-chip decoupling
.subckt supply_feed supply vcc
Lbond supply bond 1n
Rbond bond vcc 0.2
.ends supply_feed

* IREF: 100 uA drawn out at 27 C, rising as absolute temperature to the 1.5;
* ramp > 0 brings it up from zero with the supply
.subckt iref_source iref ramp=0
Biref iref 0 I = 100u*pow((temper+273.15)/300.15, 1.5)*(ramp > 0 ? min(time/ramp, 1) : 1)
Rref iref 0 10meg
.ends iref_source

* Twin of Rdamp (cells/cascode.sch, cas to casb), held at 1 mA so that a bench
* reads this corner's resistance at node r: the extracted core joins Q2's
* halves and drops their names, so Q2's base current is read across Rdamp
.subckt rdamp_twin r
Xtwin r 0 0 rppd w=10u l=0.89u b=0
Itwin 0 r 1m
.ends rdamp_twin

* Rated maximum input, dBm available from 50 ohm, for the stress and
* ruggedness benches: 10 dB or more above the typical input P1dB (row
* rated_margin)
.param prated=-5
