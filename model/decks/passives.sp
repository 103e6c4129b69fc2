passives: the input network's kit devices at the corner

.include @HEADER@
.include @ROOT@/cells/coil.sp

@DEVICES@

.control
@MEASURES@
.endc
.end
