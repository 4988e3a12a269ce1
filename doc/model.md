# Model

The Verilog-A model `alphashunt` (model/alphashunt.va) describes the whole regulator by the loop equations of the architecture. It has the transistor top level's ports, `VIN VOUT VREF IREF GND`, and six internal nodes: the source gate GATE, the shunt gate G, the sense diode's node SENSE, TA1's filtered input, the divider tap FB and the OTA's lag node. It simulates the records that are too long for the transistors, such as long sweeps. It starts from its operating point because the start-up circuit is not modelled.

Build it with `make model`, which runs OpenVAF and writes build/model/alphashunt.osdi. To load it in ngspice 45, put these two lines in a `.spiceinit` in the run folder:

    set num_threads=1
    osdi /ABSOLUTE/PATH/build/model/alphashunt.osdi

Place the regulator as `NREG VIN VOUT VREF IREF 0 alphashunt_card` and give the card as `.model alphashunt_card alphashunt (name=value ...)`. ngspice only warns about a misspelt parameter on the card, so you must scan the log for "unrecognized parameter" and treat it as a failure.

## Equations

The source carries i1 = i1_0 (softplus(vsg - vt1) / (vsg1_0 - vt1))^n1 from VIN to VOUT, with vsg = V(VIN) - V(GATE) and vt1 = vsg1_0 - n1 i1_0 / gm1_0, so that the current is i1_0 and its slope gm1_0 at the characterised point. Because of the cascode, the source is a two-port and not a conductance between VIN and VOUT. Seen from the rail with VIN held, its output admittance is

    Y1(s) = g1 + g1_lead s / (s + 2 pi f1_lead) + s cx

where g1 = g1_0 (i1 / i1_0)^q1 is the conductance at DC, and the lead stands for the cascode's inner node, which follows the rail above f1_lead. The lead carries g1_lead (i1 / i1_0)^q1. Seen from VIN with the rail held, the source passes gf + s cf with gf = gf_0 (i1 / i1_0)^qf, because the cascode's gate and inner node follow VIN only in part. The supply also reaches the rail through GATE: cdec holds GATE to VIN and cp to ground, so M1 sees the share cp / (cdec + cp) of a supply disturbance and turns it into current through gm1. The supply transadmittance is therefore

    Y1f = gf + s cf + gm1 cp / (cdec + cp)

Both conductances act on the departure of VIN and VOUT from the characterised vin_0 and vout_0, so they carry no DC current at the characterised point. The source stops as VOUT reaches VIN.

TA1 compares the filtered SENSE node with REF (the IREF port) and drives GATE. Its output is a steered pair that sources at most ita_source and sinks at most ita_sink, with slope gm_ta at zero error and output resistance ro_ta to VIN. A positive gm_ta raises GATE when SENSE is high. The current loop gain is

    T_crl(s) = gm_ta gm1 / (s (cdec + cp) ratio gmd) / (1 + s rfilt cfilt)

and the loop settles where the shunt current is ratio times the current into IREF.

The shunt device M2 follows the same law as the source, with i2_0, vsg2_0, gm2_0 and n2, between VOUT and ground with its gate on G. The replica carries i2 / ratio from VOUT into the sense diode, and gds2 adds the conductance that M2 shows with G held, as gds2 (V(VOUT) - vout_0). Both diodes carry iref_0 exp((V - vref_0) gmd / iref_0). CG and the OTA's output load G to ground (cg), and Cgs of M2 couples G to VOUT (cgs2).

The OTA drives G with gm_ota (V(VREF) - V(FB) - vos_ota) through a single pole at fp_ota, limited smoothly to plus or minus iota_max, with ro_ota from G to ground. FB is beta V(VOUT), and the divider draws V(VOUT) / rdiv. The voltage loop gain and the rail's admittance are

    T_vrl(s) = (gm_ota beta / (s cg)) (gm2 / (gm2 + s cout))
    Y_out = gm2 (1 + gm_ota beta / (s cg)) + s cout

where the model also carries the OTA's lag, ro_ota, cgs2, the replica's share of gm2, gds2 and the divider.

The supply rejection at 1 MHz is set by Y1f against Y_out + Y1. The emission is about Y1 / (Y_out + Y1) plus T_crl / (1 + T_crl), and above a few MHz Y1 is mostly s cx.

The gate clamp compares the shunt current with iclamp. The shortfall, referred to the gate through gm2 at iclamp, drives a pull-down of transconductance gclamp on G, so that M2 keeps about iclamp when the OTA pulls G up. At the 250 uA point the pull-down carries a few nA.

Each limit is smooth. Softplus and tanh have the width vsmooth, and TA1's and the OTA's outputs fade out as their gate reaches a supply rail. The model never switches on a voltage.

## Parameters

Every parameter is in SI units. A default is the architecture's budget figure where the architecture gives one, so the model regulates without a card. At the default card it holds VOUT at 1.80 V with VREF at 0.9 V and the shunt current at 250 uA with IREF at 10 uA, from 0 to 5 mA of load and from 3.0 V to 5.5 V of supply.

| Parameter | Default | Meaning |
|---|---|---|
| i1_0, vsg1_0, gm1_0 | 1.35 mA, 1.25 V, 8 mS | Source current at the characterised point, VIN - V(GATE) there, and d i1 / d vsg there |
| n1 | 2 | Exponent of the source law |
| vin_0, vout_0 | 3.6 V, 1.8 V | VIN and VOUT at the characterised point |
| g1_0, q1 | 0.32 uS, 1.2 | DC conductance of Y1 at i1_0, and the exponent in i1 of Y1's real part at 1 MHz |
| g1_lead, f1_lead | 6.3 uS, 60 kHz | Conductance that Y1 gains above its lead, and the lead's frequency |
| cx | 0.98 pF | Capacitance of Y1, exact at 10 MHz |
| gf_0, qf, cf | 4 uS, 1.46, 0.54 pF | Real part of Y1f at 1 MHz beyond the gate's share, its exponent in i1, and Im(Y1f) / (2 pi 1 MHz) |
| cdec, cp | 50 pF, 0.3 pF | GATE to VIN (CDEC and Cgs of M1), GATE to ground |
| iq_vin, cin | 12 uA, 50 pF | Other input current, and on-chip capacitance from VIN to ground |
| gm_ta, ita_source, ita_sink | 6 uS, 1 uA, 1 uA | TA1's transconductance and its greatest output currents |
| ro_ta, vos_ta | 1 Gohm, 0 V | TA1's output resistance to VIN, and its input offset |
| rfilt, cfilt | 300 kohm, 1.8 pF | TA1's input filter |
| i2_0, vsg2_0, gm2_0, n2 | 250 uA, 1.0 V, 5 mS, 2 | Shunt device, as for the source |
| gds2 | 20 uS | Conductance of M2 with G held, beyond gm2 |
| ratio | 25 | Sense ratio |
| iref_0, vref_0, gmd | 10 uA, 0.5 V, 180 uS | Reference and sense diodes |
| cg, cgs2 | 10 pF, 1.5 pF | G to ground, and G to VOUT |
| iclamp, gclamp | 50 uA, 1.5 mS | Gate clamp |
| gm_ota, ro_ota, fp_ota | 120 uS, 10 Mohm, 80 MHz | OTA transconductance, output resistance and lag |
| iota_max, vos_ota, iq_ota | 10 uA, 0 V, 60 uA | OTA output limit, input offset and supply current |
| rdiv, beta | 300 kohm, 0.5 | Divider |
| cout | 100 pF | Every other capacitance from VOUT to ground |
| vsmooth | 10 mV | Width of the smoothing |
| gleak | 1 nS | Conductance of each diode at 0 V |

The architecture gives no figure for vsg1_0, vsg2_0, gds2, ro_ta, ro_ota, fp_ota, iq_vin, vref_0 and gclamp. Their defaults come from one operating point of the schematic at typical and 1 mA (vsg1_0, vsg2_0, gds2, vref_0) or from the cells (fp_ota from the OTA's fold pole, iq_vin from the cascode bias, TA1 and the start-up). The two-port parameters of the source (g1_0 to cf) come from the model bench's characterisation of the extracted core at tt and 1 mA. gleak is a numerical floor, which at the sense diode's 0.6 V it moves the sense current by less than 0.01 %. ro_ta is ten times the least output resistance that TA1's cell allows, and ro_ota gives 56 dB of voltage-loop gain at DC. gclamp is set so that the clamp holds iclamp against the OTA's full pull-up.

## Characterisation

The model bench derives every parameter of the card from the extracted core at its corner. Its decks are in benches/model: top.sp (the transistors' top level), loop.sp (their loop gains), blocks.sp (the core's blocks held at the top level's operating point) and model.sp (the card in the same front end). For each, tools/model.tcl writes a wrapper into the run folder that includes the corner's header and netlist and the deck, and sets the corner's supply and load as parameters, and for blocks.sp also the operating point, the MIM unit's size and the measurement's steps. You can run such a wrapper again with `ngspice -b` in its folder. The source's parameters are measured as follows:

| Parameter | Measurement |
|---|---|
| g1_0 | Pin current over a step of 10 mV of the held rail, with GATE held at DC |
| f1_lead | Where the real part of Y1, swept from 100 Hz to 10 MHz with the rail driven, has risen half as far above g1_0 as at 1 MHz |
| g1_lead, cx | The real part of Y1 at 1 MHz and its imaginary part at 10 MHz |
| q1 | The real part of Y1 at 1 MHz at 1.35 mA and 5.35 mA of source current |
| gf_0, qf, cf | Rail current over VIN at 1 MHz with the rail held, less the gate's share gm1 (1 - k), at both source currents, where k is how closely GATE follows VIN in that drive |
| cdec, cp | GATE's capacitance, split by how closely GATE follows VIN in the whole regulator at 1 MHz |

The split of GATE's capacitance is taken at the top level because the start-up and the wires add about a tenth of cp, and the block deck holds the core alone.

## Results at the default card

These figures come from the test decks in tests/cases (`tclsh tests/model.test`), with an ideal supply behind 2 ohm and 2 nH at 3.6 V, VREF behind 10 kohm and an ideal IREF of 10 uA.

| Figure | 1 mA | 5 mA |
|---|---|---|
| Supply rejection at 1 MHz | 41.0 dB | 33.2 dB |
| Supply rejection at 100 MHz | 45.1 dB | 44.7 dB |
| Emission at 1 MHz | -40.7 dB | -34.5 dB |

Each figure agrees with the loop equations above, evaluated from the same card, within 1 dB.

## Limits of the model

The model takes one corner's parameters. It holds none of the kit's temperature or process laws, so you must characterise it again at every corner. The start-up circuit and its starvation guard are not modelled, and neither is the headroom of M1 and its cascode, apart from the source stopping at the rail. Noise and mismatch are not modelled.

The operating point is solved from zero and needs gmin stepping, which ngspice applies by itself. The cards of every corner converge that way without a nodeset, a shunt on the nodes or a transient operating point. With a card far from the defaults, gmin stepping can fail and ngspice falls back to source stepping. A deck must fail when source stepping fails too, and when ngspice reports a transient operating point.

The source's conductances and gds2 are linear about the characterised VIN and VOUT, and Y1's lead has a single pole. Between DC and 1 MHz the extracted source's output admittance rises over more than a decade, so Y1 is exact at DC, at 1 MHz in its real part and at 10 MHz in its imaginary part, and its imaginary part at 1 MHz is within about 1 uS. Y1f is taken at 1 MHz only.
