* Per-stage probes for the control sections, from the variant file's stages
* and drawn: each stage's nets in the core (extracted names join levels with
* _, schematic names with .), its collector and base coils in the top level,
* its device ground at the emitters, and its mirror outputs' fingers
* (cells/ref_mirror.sch and cells/ref_mirror_hp.sch; Mref's 8 count in the
* mirror's total)
if drawn = 1
  set sep = _
else
  set sep = .
end
if stages = 4
  set stage_list = ( 1 2 3 4 )
  set collector_coils = ( xinter1.xcollector xinter2.xcollector xout.xchoke3 xout.xchoke4 )
  set base_coils = ( xin.xstub2 xinter1.xbase xinter2.xbase3 xinter2.xbase4 )
  set device_grounds = ( vss1 vss2 xdut.xcore.vss3_run xdut.xcore.vss4_run )
  set replica_fingers = ( 69 160 80 80 )
  set multiplier_fingers = ( 16 28 32 32 )
  set mirror_fingers = 505
end
if stages = 3
  set stage_list = ( 1 2 3 )
  set collector_coils = ( xinter1.xcollector xinter2.xcollector xout.xchoke )
  set base_coils = ( xin.xstub2 xinter1.xbase xinter2.xbase )
  set device_grounds = ( vss1 vss2 vss3 )
  set replica_fingers = ( 69 99 221 )
  set multiplier_fingers = ( 16 20 32 )
  set mirror_fingers = 465
end
