ea block: unity-gain buffer of 0.6 V with its bias, compensation and pass device
.include ../spice/bias.spice
.include ../spice/comp.spice
.include ../spice/pass.spice

vin vin 0 pwl(0 0 1u {vdd})
vrefs refs 0 0.6
rref refs inp 10k

xbias vin 0 vbp ns bias
xdut vin 0 vbp inp vout n1 g vout ns b6 ea
xcomp vin 0 vbp n1 g 0 vin b6 comp
xpass vin g vout 0 pass

* 1 mA at 0.6 V, 16 x 3.12 pF
rload vout 0 600
xcl00 vout 0 cap_cmim w=45.6u l=45.6u
xcl01 vout 0 cap_cmim w=45.6u l=45.6u
xcl02 vout 0 cap_cmim w=45.6u l=45.6u
xcl03 vout 0 cap_cmim w=45.6u l=45.6u
xcl04 vout 0 cap_cmim w=45.6u l=45.6u
xcl05 vout 0 cap_cmim w=45.6u l=45.6u
xcl06 vout 0 cap_cmim w=45.6u l=45.6u
xcl07 vout 0 cap_cmim w=45.6u l=45.6u
xcl08 vout 0 cap_cmim w=45.6u l=45.6u
xcl09 vout 0 cap_cmim w=45.6u l=45.6u
xcl10 vout 0 cap_cmim w=45.6u l=45.6u
xcl11 vout 0 cap_cmim w=45.6u l=45.6u
xcl12 vout 0 cap_cmim w=45.6u l=45.6u
xcl13 vout 0 cap_cmim w=45.6u l=45.6u
xcl14 vout 0 cap_cmim w=45.6u l=45.6u
xcl15 vout 0 cap_cmim w=45.6u l=45.6u

.control
set num_threads=1
save v(vout) v(inp)
tran 10n 10u
.include ea_block_meas.inc
.endc
.end
