ctat generator, taps over temperature

vdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vbias bias 0 {vdd}
ictat bias ictat 1u
vtap0 tap0_s 0 0
vtap1 tap1_s 0 0
vtap2 tap2_s 0 0
rtap0 tap0_s tap0 1k
rtap1 tap1_s tap1 1k
rtap2 tap2_s tap2 1k

xdut vdda 0 ictat tap0 tap1 tap2 vos pamtri_ctat

* a copy of xs0 at the stack's bottom gate voltage draws the stack current, which reads the
* same on the schematic and on the extraction, whose devices are renumbered
emid1 mid1_copy 0 xdut.mid1 0 1
vstack mid1_copy mid1_sense 0
xs0copy mid1_sense mid1_sense 0 0 sg13_hv_nmos w=1500u l=1u ng=30

* slope tap held by the readout
.include bench/tap.spice
vcode code 0 {tap_code}

* vos pair gate of the multiple-input converter
xload 0 vos 0 vdda sg13_hv_pmos w=20u l=2u

* isfet potential at pH 6.6 for the reference-electrode bias
.include bench/isfet.spice
vre_zero re_zero 0 0
xisfet re_zero isfet_gate isfet ph=6.6

.control
op
let x = v(vdda_s)
set high = $&x
let istack = 1e6*i(vstack)
let idda = -1e6*i(vdda)
echo "stack_ua = $&istack"
echo "idda_ua = $&idda"

* reverse bias of the isolated wells' junctions; each ring is on the drain of the device in
* its well, the upper on stack and the lower on mid2
let ring_upper = v(xdut.stack) - v(xdut.mid2)
let ring_lower = v(xdut.mid2) - v(xdut.mid1)
let ring_substrate = v(xdut.mid2)
let well_substrate = v(xdut.mid1)
echo "ring_to_upper_well_v = $&ring_upper"
echo "ring_to_lower_well_v = $&ring_lower"
echo "ring_to_substrate_v = $&ring_substrate"
echo "lower_well_to_substrate_v = $&well_substrate"

* level at the corner temperature
foreach k 0 1 2 3 4 5 6 7
  let b0 = $high*($k - 2*floor($k/2))
  let b1 = $high*(floor($k/2) - 2*floor($k/4))
  let b2 = $high*floor($k/4)
  alter vtap0 dc=$&b0
  alter vtap1 dc=$&b1
  alter vtap2 dc=$&b2
  op
  let vos = v(vos)
  let error = 1000*(v(vos) - v(xdut.t$k))
  echo "vos_tap{$k}_v = $&vos"
  echo "select_error_tap{$k}_mv = $&error"
end

* slope over 10 to 50 c
foreach k 0 1 2 3 4 5 6 7
  let b0 = $high*($k - 2*floor($k/2))
  let b1 = $high*(floor($k/2) - 2*floor($k/4))
  let b2 = $high*floor($k/4)
  alter vtap0 dc=$&b0
  alter vtap1 dc=$&b1
  alter vtap2 dc=$&b2
  option temp=10
  op
  let x = v(vos)
  set cold = $&x
  option temp=27
  op
  let x = v(vos)
  set room = $&x
  option temp=50
  op
  let x = v(vos)
  set hot = $&x
  let slope = 1000*($hot - $cold)/40
  let ratio = 1000*slope/$room
  echo "vos27_tap{$k}_v = $room"
  echo "vos10_tap{$k}_v = $cold"
  echo "vos50_tap{$k}_v = $hot"
  echo "slope_tap{$k}_mv_per_c = $&slope"
  echo "ratio_tap{$k}_ppm_per_c = $&ratio"
end

* level at the held tap, 27 c
let code = v(code)
let b0 = $high*(code - 2*floor(code/2))
let b1 = $high*(floor(code/2) - 2*floor(code/4))
let b2 = $high*floor(code/4)
alter vtap0 dc=$&b0
alter vtap1 dc=$&b1
alter vtap2 dc=$&b2
option temp=27
op
let x = v(vos)
echo "vos_v = $&x"

let x = v(isfet_gate)
echo "isfet_offset_v = $&x"
.endc
.end
