buffer input bench: buf_cml input capacitance and base current on the ramp nodes
.include ../build/buf_cml.spice

.param fall=0.57 crossing=0.333
.csparam fall={fall}

Vsupply vdd25 0 {vdd25}

* bias cell stand-in
* The constant-gm bias gives 20 uA at 27 C, going with absolute temperature over the rppd sheet,
* so a temperature-scaled voltage across a kit rppd sets it.
Bptat ptat 0 V = 0.2584*(temper + 273.15)/300.15
XRptat ptat ptat_sense 0 rppd w=1u l=50u
Vptat ptat_sense 0 0
Fbias bias 0 Vptat 1

* ramp reset level, one vbe below vdd25
* The base resistor keeps the operating point solver from stalling on this diode at the slow-cold crossing.
XQlevel vdd25 level_base level 0 npn13G2 Nx=1
XRlevel_base vdd25 level_base 0 rppd w=1u l=20u
XRlevel level 0 0 rppd w=0.5u l=67u
XClevel level 0 cap_cmim w=25u l=25u

* ramp nodes held at the crossing level
Vinp rinp level DC {-crossing} AC 1
Vinn rinn level DC {-crossing} AC 0
XRsp rinp sensep 0 rppd w=1u l=3.62u
XRsn rinn sensen 0 rppd w=1u l=3.62u
Vsensep sensep in_p 0
Vsensen sensen in_n 0

Xdut vdd25 0 in_p in_n bias out_p out_n buf_cml
XCp out_p 0 cap_cmim w=8.11u l=8.11u
XCn out_n 0 cap_cmim w=8.11u l=8.11u

* operating point start
.nodeset v(level)={vdd25-0.8} v(xdut.lim_top)={vdd25-0.8} v(xdut.tail_bias)=0.95 v(xdut.ref_in)=1.7

.control
set num_threads=1

let cinp = 1e99
let cinn = 1e99
let ibp = 1e99
let ibn = 1e99

* capacitance at 1 GHz with the limiter balanced, where its miller gain peaks
ac lin 1 1g 1g
let cinp = imag(i(vsensep)/v(in_p))/(2*pi*1e9)*1e15
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 1g 1g
let cinn = imag(i(vsensen)/v(in_n))/(2*pi*1e9)*1e15
if cinp > 1e98 or cinn > 1e98
  echo "error: input capacitance not measured"
  quit 1
end
let cin_ff = cinp
if cinn > cinp
  let cin_ff = cinn
end
echo "cin_ff = $&cin_ff"

* base current with one input at the reset level and the other at the bottom
alter vinp dc = 0
alter vinn dc = -$&fall
op
let ibp = i(vsensep)
alter vinp dc = -$&fall
alter vinn dc = 0
op
let ibn = i(vsensen)
if ibp > 1e98 or ibn > 1e98
  echo "error: base current not measured"
  quit 1
end
let ib_ua = ibp*1e6
if ibn > ibp
  let ib_ua = ibn*1e6
end
echo "ib_ua = $&ib_ua"
.endc
.end
