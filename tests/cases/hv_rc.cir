* hv_stress rawfile reader case: a 1 V step into 1 kohm and 1 nF (tau 1 us), written in binary
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u 0 10n
.control
run
set filetype=binary
write hv_rc.raw
.endc
.end
