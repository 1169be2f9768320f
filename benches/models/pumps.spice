* bench models of the two pumps: steered currents scaled by the code, into the kit-free loop filter
.subckt cp_prop vdd12 vss up upb dn dnb code4 code3 code2 code1 code0 vprop vret params: unit=100u
Bcode code vss v=0.5+(16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/(32*v(vdd12,vss))
Bpump vss vprop i={unit}*v(code)*(v(up,vss)-v(dn,vss))/v(vdd12,vss)
Rp vprop vret 1.95k
Cp vprop vret 6.5p
Rt vdd12 vret 3k
Rb vret vss 3k
Cr vret vss 20p
.ends cp_prop

.subckt cp_int vdd12 vss up upb dn dnb code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 vcm vint params: unit=12.6u
Bcode code vss v=0.5+(16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/(32*v(vdd12,vss))
Bpump vss vint i={unit}*v(code)*(v(up,vss)-v(dn,vss))/v(vdd12,vss)
Ci vint vss 60p
Rt vdd12 vcm 10k
Rb vcm vss 10k
Cc vcm vss 10p
.ends cp_int
