* alphashunt core's blocks at the regulator's operating point

* Copy the parameters that the control section reads into vectors. Their names must differ from
* every node, because a node's voltage hides a constant of the same name.
.csparam vdd={vdd}
.csparam vout_0={vout_0}
.csparam gate_0={gate_0}
.csparam g_0={g_0}
.csparam fb_0={fb_0}
.csparam iref_0={iref_0}
.csparam source_high={source_high}
.csparam step_gate={step_gate}
.csparam step_ta={step_ta}
.csparam step_rail={step_rail}
.csparam step_fb={step_fb}
.csparam step_output={step_output}
.csparam step_clamp={step_clamp}
.csparam drive_ta={drive_ta}
.csparam drive_fb={drive_fb}
.csparam step_shunt_gate={step_shunt_gate}
.csparam step_iref={step_iref}
.csparam f_probe={f_probe}
.csparam f_upper={f_upper}
.csparam f_filter={f_filter}

* supply through pin and bond wire, pin current measured
VSUP vsupply 0 dc {vdd} ac 0
RPIN vsupply vbond 2
LBOND vbond vpin 2n
VPIN vpin VIN 0

* rail held at the regulator's level
VHOLD VOUT 0 dc {vout_0} ac 0

* references, and VB from two diodes as in the start-up
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF dc {iref_0} ac 0
IVB vsupply VB 1u
XVB1 VB VB VBMID 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XVB2 VBMID VBMID 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* source gate held at DC and open above 1 Hz, so that it follows VIN through CDEC
VGATE gatebias 0 dc {gate_0}
LGATE gatebias GATE 1e9
IGATE 0 GATE dc 0 ac 0

* TA1's input at REF plus a difference
ESENSE sensebase 0 IREF 0 1
VDIFF SENSEGM sensebase dc 0 ac 0

* shunt gate held through a resistor that opens for the clamp, and FB held
VG ghold 0 dc {g_0} ac 0
RGH ghold G 1
IG 0 G dc 0
VFB FB 0 dc {fb_0} ac 0
VRET RET 0 0

XCORE VIN VOUT VREF FB IREF GATE G G SENSE SENSEGM REF VB RET 0 alphashunt_core

* divider alone
VDIVIDER dvout 0 dc {vout_0}
XDIVIDER dvout dfb 0 divider

* one MIM unit of the core's size, for the corner's unit capacitance
VUNIT unit 0 dc 0 ac 1
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 w={unit_width} l={unit_length}

.control
* Print ten digits, because the source's DC conductance moves the pin current by nA
set numdgt=10

* pin current with M1 off
alter VGATE dc = vdd
op
set prefix = idle
.include point.inc
let pin_idle = idle_pin
set pin_idle = "$&pin_idle"

* regulator's operating point
alter VGATE dc = gate_0
op
set prefix = base
.include point.inc
let divider_current = -i(VDIVIDER)
print divider_current
let divider_fb = v(dfb)
print divider_fb
let current_base = base_pin - $pin_idle
set current_base = "$&current_base"

* source admittance with the rail driven, and the shunt gate's and the MIM unit's shares
alter VHOLD ac = 1
ac lin 1 $&f_probe $&f_probe
let y1_re = real(-i(VPIN))
print y1_re
let y1_im = imag(-i(VPIN))
print y1_im
let rail_re = real(-i(VHOLD))
print rail_re
let rail_im = imag(-i(VHOLD))
print rail_im
let g_rail_im = imag(i(VG))
print g_rail_im
let unit_im = imag(-i(VUNIT))
print unit_im
ac dec 5 1e4 $&f_upper
let y1 = -i(VPIN)
wrdata source_y1.txt y1
alter VHOLD ac = 0

* supply drive, rail held
alter VSUP ac = 1
ac lin 1 $&f_probe $&f_probe
let follow_re = real(v(GATE)/v(VIN))
print follow_re
let follow_im = imag(v(GATE)/v(VIN))
print follow_im
let yin_re = real(i(VHOLD)/v(VIN))
print yin_re
let yin_im = imag(i(VHOLD)/v(VIN))
print yin_im
let yvin_re = real(i(VPIN)/v(VIN))
print yvin_re
let yvin_im = imag(i(VPIN)/v(VIN))
print yvin_im
alter VSUP ac = 0

* source gate node
alter IGATE ac = 1
ac lin 1 $&f_probe $&f_probe
let ygate_im = imag(1/v(GATE))
print ygate_im
alter IGATE ac = 0

* shunt gate node
alter VG ac = 1
ac lin 1 $&f_probe $&f_probe
let yg_im = imag(-i(VG)/v(G))
print yg_im
alter VG ac = 0

* TA1's input filter
alter VDIFF ac = 1
ac lin 1 $&f_filter $&f_filter
let zsense_re = real(-1/i(VDIFF))
print zsense_re
let zsense_im = imag(-1/i(VDIFF))
print zsense_im
alter VDIFF ac = 0

* OTA transconductance over frequency, shunt gate held
alter VFB ac = 1
ac dec 10 1e4 1e9
let gm_ota = -i(VG)
wrdata ota_gm.txt gm_ota
alter VFB ac = 0

* source gate steps
alter VGATE dc = gate_0 + step_gate
op
set prefix = gate_up
.include point.inc
let current_up = gate_up_pin - $pin_idle
set current_up = "$&current_up"
alter VGATE dc = gate_0 - step_gate
op
set prefix = gate_down
.include point.inc
let gm_estimate = (gate_down_pin - $current_up - $pin_idle) / (2 * step_gate)

* Find the source at source_high by secant steps from a square law through the operating point
let gate_previous = gate_0
let current_previous = $current_base
let overdrive = 2 * current_previous / gm_estimate
let gate_next = gate_previous - overdrive * (sqrt(source_high / current_previous) - 1)
set gate_previous = "$&gate_previous"
set current_previous = "$&current_previous"
set gate_next = "$&gate_next"
repeat 4
  alter VGATE dc = $gate_next
  op
  let current_now = i(VPIN) - $pin_idle
  let error_now = current_now - source_high
  if abs(error_now) > 1e-4 * source_high
    let slope = (current_now - $current_previous) / ($gate_next - $gate_previous)
    let gate_new = $gate_next - error_now / slope
    set gate_previous = "$gate_next"
    set current_previous = "$&current_now"
    set gate_next = "$&gate_new"
  end
end
alter VGATE dc = $gate_next
op
set prefix = high
.include point.inc
let gate_high = high_gate
set gate_high = "$&gate_high"
let gate_high_up = gate_high + step_gate
set gate_high_up = "$&gate_high_up"
let gate_high_down = gate_high - step_gate
set gate_high_down = "$&gate_high_down"
alter VHOLD ac = 1
ac lin 1 $&f_probe $&f_probe
let high_y1_re = real(-i(VPIN))
print high_y1_re
let high_y1_im = imag(-i(VPIN))
print high_y1_im
alter VHOLD ac = 0
alter VSUP ac = 1
ac lin 1 $&f_probe $&f_probe
let high_follow_re = real(v(GATE)/v(VIN))
print high_follow_re
let high_yin_re = real(i(VHOLD)/v(VIN))
print high_yin_re
let high_yin_im = imag(i(VHOLD)/v(VIN))
print high_yin_im
alter VSUP ac = 0
alter VGATE dc = $gate_high_up
op
set prefix = high_up
.include point.inc
alter VGATE dc = $gate_high_down
op
set prefix = high_down
.include point.inc

* TA1 output resistance
alter VGATE dc = gate_0 + step_output
op
set prefix = output_up
.include point.inc
alter VGATE dc = gate_0

* TA1 transconductance and limits
alter VDIFF dc = step_ta
op
set prefix = ta_up
.include point.inc
alter VDIFF dc = -step_ta
op
set prefix = ta_down
.include point.inc
alter VDIFF dc = drive_ta
op
set prefix = ta_high
.include point.inc
alter VDIFF dc = -drive_ta
op
set prefix = ta_low
.include point.inc
alter VDIFF dc = 0

* shunt device steps
alter VG dc = g_0 + step_gate
op
set prefix = shunt_up
.include point.inc
alter VG dc = g_0 - step_gate
op
set prefix = shunt_down
.include point.inc
alter VG dc = g_0 + step_shunt_gate
op
set prefix = shunt_second
.include point.inc
alter VG dc = g_0
alter VHOLD dc = vout_0 + step_rail
op
set prefix = rail_up
.include point.inc
alter VHOLD dc = vout_0 - step_rail
op
set prefix = rail_down
.include point.inc
alter VHOLD dc = vout_0

* OTA transconductance, limits, and output resistance with G lowered, clear of the clamp
alter VFB dc = fb_0 + step_fb
op
set prefix = fb_up
.include point.inc
alter VFB dc = fb_0 - step_fb
op
set prefix = fb_down
.include point.inc
alter VFB dc = fb_0 - drive_fb
op
set prefix = fb_low
.include point.inc
alter VFB dc = fb_0 + drive_fb
op
set prefix = fb_high
.include point.inc
alter VFB dc = fb_0
alter VG dc = g_0 - step_output
op
set prefix = ota_down
.include point.inc
alter VG dc = g_0

* diode law
alter IIREF dc = iref_0 + step_iref
op
set prefix = ref_up
.include point.inc
alter IIREF dc = iref_0 - step_iref
op
set prefix = ref_down
.include point.inc
alter IIREF dc = iref_0

* clamp, shunt gate released and the OTA pulling it up
alter RGH = 1e12
alter VFB dc = fb_0 - drive_fb
op
set prefix = clamp
.include point.inc
alter IG dc = step_clamp
op
set prefix = clamp_up
.include point.inc
alter IG dc = -step_clamp
op
set prefix = clamp_down
.include point.inc
.endc
.end
