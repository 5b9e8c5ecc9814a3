.subckt comp vin vss vbp n1 g sel sel_b b6
* replica bias, one bias unit: half from vbp, half from b6, which sits at vbp
* once running. On a fast vin ramp b6 runs the first stage before the bias core
* does, and the replica must run with it: on vbp alone xm16 stayed off, the
* loop lost cc and rang to 1.0 V on a 1 us ramp at ss_cold
xm11 nb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
* at the l of xm6r, whose mirror it is
xm11b nb b6 vin vin sg13_hv_pmos w=4u l=0.5u ng=1
* veff12 sets veff16
xm12 nb nb ns vss sg13_hv_nmos w=1u l=1.4u ng=1
* xm7 at 1/40 of its current and equal l: vgs13 = vgs7
xm13 ns ns vss vss sg13_hv_nmos w=1.8u l=0.6u ng=1

* triode nulling resistor, rc = 1/gm7 + 1/(1.2 wt cc)
* w/l against xm12 puts wz at 1.2 to 1.3 wt over the corners in both ranges; the b6
* push-pull takes part of the second stage's gain at wt, so 1.15 um, not 1 um
xm16 n1 nb nc vss sg13_hv_nmos w=1u l=1.15u ng=1
* 0.90 V range: beta = 2/3 raises wt by 4/3, so rc falls to 3/4 (R26):
* three copies of xm16 in series, 3 rc, go in parallel with it
xm16a n1 gz nz1 vss sg13_hv_nmos w=1u l=1.15u ng=1
xm16b nz1 gz nz2 vss sg13_hv_nmos w=1u l=1.15u ng=1
xm16c nz2 gz nc vss sg13_hv_nmos w=1u l=1.15u ng=1
* gz follows nb in the 0.90 V range and sits at vss in the 1.20 V range
xm17 nb sel gz vss sg13_hv_nmos w=1u l=0.6u ng=1
xm18 nb sel_b gz vin sg13_hv_pmos w=1u l=0.5u ng=1
xm19 gz sel_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
* miller capacitor, 0.66 pF: wt about 8 MHz at tt with the push-pull gate drive
xcc nc g cap_cmim w=21u l=21u

* gate-node capacitor, 4 pF: holds the gate against cgs of the pass
* device in the first ns of a step without slowing its rise
xcg g vss cap_cmim w=52u l=52u
.ends comp
