* a bench without an end line
.include $ROOT/build/cells/strongarm_slicer.spice
V1 a 0 1
