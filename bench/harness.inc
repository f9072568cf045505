* slicer harness shared by the benches
.include bench/slicer.inc
iibias vdd ibias 50u
