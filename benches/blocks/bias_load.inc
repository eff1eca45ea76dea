* both stages as the load, collectors held where they sit at tt
.include ../../cells/lna_stage1.sp
.include ../../cells/lna_stage2.sp

vsupply supply 0 0.5
vcol1 col1 0 0.38
vcol2 col2 0 0.38

* replicas deselected, their collectors at the rail
vrep rep 0 0.5

xstage1 0 base1 base1 col1 0 supply supply bias1 rep 0 0 lna_stage1
xstage2 0 col2 0 0 0 supply supply bias2 rep 0 0 lna_stage2

* names the ground node in the bulk lists
vground ground 0 0
