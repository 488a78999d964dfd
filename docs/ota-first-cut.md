# Amplifier first cut

designs/ota/point.toml holds a hand-sized point for the folded-cascode amplifier of rowgm/circuit.py. It was sized against the schematic benches at 1.2 V, VICM = 0.45 V and a 2 pF load, and it meets the gain, unity-gain frequency, phase margin, quiescent and power-down rows at tt, ss and ff. At ss_cold the phase margin fails, because the nulling resistor mrz is cut off there. That is a limit of the topology, described under Limits, and no size within the topology mends it.

## Currents and mirror ratios

Every current is mirrored from the 5 uA reference at IBIAS. The nfet family (gate vbn) and the pfet family (gate vbp) each use one length, L = 1 um, so that the finger ratios hold across the corners. The designed currents follow from the finger ratios. The simulated currents at tt differ by 5 to 10 % because each copy sits at another drain voltage than its diode.

| branch | devices | fingers | designed | simulated at tt |
|---|---|---|---|---|
| reference | mref | 24 | 5 uA | 4.99 uA |
| folding sinks | m3a, m3b | 120 each | 25 uA each | 23.3 uA each |
| pfet bias diode | mbp to mbpd | 12 to 6 | 2.5 uA | 2.67 uA |
| pfet cascode bias | mcp to mcpd | 6 to 1 | 1.25 uA | 1.21 uA |
| tail | mtail, from mbpd | 48 | 20 uA | 21.7 uA |
| nfet cascode bias | mcn to mcnd | 6 to 1 | 2.5 uA | 2.53 uA |
| second stage | m8, from mbpd | 132 | 55 uA | 59.8 uA |
| folded branches | m4, m5, m6 | 20 each | 15 uA each | 12.4 uA each |

The sinks carry at least the whole tail current (23.3 uA against 21.7 uA at tt, 22.2 uA against 22.1 uA at ff), so that the first stage can slew at Itail/Cc without starving a folded branch. The quiescent current adds up to 5 + 2.5 + 2.5 + 1.25 + 2 x 25 + 55 = 116 uA by design and 119.4 uA in simulation.

## Inversion levels

| device | L (um) | fingers | gm/ID at tt (1/V) | reason |
|---|---|---|---|---|
| m1, m2 | 0.35 | 256 each | 18.6 | gm for the unity-gain frequency, low VSG for the tail headroom, area for the offset row |
| mref, m3, mbp, mcp | 1 | 24, 120, 12, 6 | 22 | vbn must stay low for the IBIAS switch (see Limits) |
| mtail, m8, mbpd, mcn | 1 | 48, 132, 6, 6 | 11 | 0.11 to 0.15 V of VDSsat, for the tail at ss_cold and the output swing |
| m4a, m4b | 0.5 | 20 each | 21 | the folding node's pole |
| m5a, m5b | 1 | 20 each | 9.5 | low gm, for the offset and noise of the mirror |
| m6a, m6b | 0.5 | 20 each | 12 | VDSsat under the low-voltage cascode budget |
| m7 | 0.5 | 60 | 19 | gm2 for the phase margin |

The pair's gm/ID is 17.4 at ss, 22.0 at ss_cold and 20.1 at ff. The point has 1386 fingers with 883 um2 of gate area, most of them in the pair (512), the sinks (240), msw (192) and m8 (132).

## Unity-gain frequency and slew

Cc is a 25 x 25 um MIM capacitor. The kit's model gives 2 fF/um2 on (w + 0.15 um)(l + 0.15 um), so Cc is 1.265 pF nominal, 1.42 pF with cap high (ss, ss_cold) and 1.12 pF with cap low (ff).

gm1 is 18.6 x 10.8 uA = 201 uS at tt, and gm1/(2 pi Cc) = 25 MHz. The simulated crossing is 23.0 MHz, lower because of the second pole. The first stage's slew figure is Itail/Cc = 21.7 uA / 1.265 pF = 17.1 V/us at tt, and the second stage's is (I2 - Itail)/CL = (59.8 - 21.7) uA / 2 pF = 19 V/us. The slew bench itself is not built yet, so neither figure was simulated.

## Phase margin

The output pole lies near gm2/(2 pi CL). With gm2 = 1.15 mS at tt that is 92 MHz, or four times the unity-gain frequency, less the drain capacitance at OUT. mrz has 16 fingers of 1 x 0.5 um in triode with its gate at VDD. At tt it gives Rz = 3.0 kOhm against 1/gm2 = 0.87 kOhm, which puts the compensation zero in the left half-plane at 1/(2 pi Cc (Rz - 1/gm2)) = 59 MHz. At ff Rz falls to 1.5 kOhm and 1/gm2 to 0.74 kOhm, and the zero moves out to about 190 MHz, so ff has the lowest margin of the working corners (68.5 degrees). At ss Rz rises to 7.5 kOhm, and the early zero lifts both the crossing (46 MHz) and the margin (88 degrees).

## Headroom at ss_cold

At ss, -40 C and 1.14 V every pfet's |VGS| is about 0.2 V larger than at tt, and the saturation margins (VDS - VDSsat) are smallest there.

| node or device | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| tail (V) | 0.621 | 0.619 | 0.851 | 0.646 |
| mtail margin (V) | 0.43 | 0.36 | 0.18 | 0.49 |
| fa, fb (V) | 0.29 | 0.32 | 0.20 | 0.24 |
| m3 margin (V) | 0.23 | 0.25 | 0.15 | 0.20 |
| m4 margin, least (V) | 0.19 | 0.14 | 0.13 | 0.27 |
| m5 margin, least (V) | 0.12 | 0.10 | 0.08 | 0.14 |
| m6 margin, least (V) | 0.13 | 0.11 | 0.20 | 0.18 |
| m7 margin (V) | 0.52 | 0.47 | 0.51 | 0.57 |
| m8 margin (V) | 0.46 | 0.41 | 0.46 | 0.50 |
| mcn margin (V) | 0.18 | 0.08 | 0.19 | 0.31 |

These values are from the ac bench's operating point (OUT at VDD/2). In the op bench's follower (OUT at 0.45 V) the m7 margin is 0.35 V or more. The pair's VSG at ss_cold is 0.40 V, which leaves 0.29 V across mtail.

The cascode gates track their devices. vcn comes from mcnd, one 1 x 8 um finger at 2.5 uA, and sets fa at 0.29 V at tt and 0.20 V at ss_cold. vcp comes from mcpd, one 1 x 2.5 um finger at 1.2 uA, and leaves 0.29 V across m5 at tt and 0.23 V at ss_cold. The low-voltage cascode mirror has the least margin of the amplifier, because VSG(m5) must hold both VDSsat(m5) and VDSsat(m6) with the margins.

## Power-down current

With PD asserted, msw opens the IBIAS path, vbn and vcn are pulled to VSS, vbp, vcp and oa to VDD, ob to VSS and OUT to VDD. Current can then flow only through off devices. At ff, 85 C and 1.26 V the simulated total is 0.143 uA. The largest paths there are m5b and m6b in series into ob (53 nA), minvp (49 nA), mcn (28 nA), mtail (6 nA) and msw (6 nA). The msw figure is small because its 192 fingers have L = 0.5 um and stand off from the IBIAS pin, which the bench's mirror pulls to VDD.

## Schematic figures

Command: `signoff sim signoff/ota.toml op ac --schematic`, on the netlist that `rowgm views` writes from designs/ota/point.toml. Commit: see the note below the table.

| corner | gain (dB) | ugf (MHz) | pm (deg) | cl (pF) | iq (uA) | ipd (uA) |
|---|---|---|---|---|---|---|
| tt | 82.5 | 23.0 | 81.7 | 2 | 119.4 | 0.0016 |
| ss | 78.5 | 46.2 | 88.2 | 2 | 117.7 | 0.0057 |
| ss_cold | 79.5 | 96.0 | -28.9 | 2 | 100.0 | 0.0004 |
| ff | 85.4 | 26.7 | 68.5 | 2 | 119.4 | 0.0005 |

Note: the commit is added here when this design point lands.

Over the power-down row's at list (-40 and 85 C, 1.14 and 1.26 V at each corner), ipd is at most 0.143 uA (ff, 85 C, 1.26 V). The same runs print iq, which reaches 135.2 uA at ff, 85 C and 1.26 V. The quiescent row holds only at the four corners.

## Limits

Both limits come from stacking two nfet thresholds, one with body effect, under 1.14 V at -40 C in the ss corner.

The nulling resistor mrz has its gate at pdb (VDD) and its channel at ob, which sits at VGS(m7), 0.62 V at ss_cold. mrz then has 0.52 V of VGS against a threshold near 0.72 V, and Rz is about 0.7 MOhm. The Miller capacitor is practically disconnected, which gives the ss_cold crossing of 96 MHz and the phase margin of -29 degrees. One finger of mrz is about 11 MOhm there, so a few kOhm would take thousands of fingers, and a lower ob would take a much larger m7. A pfet with its gate at VSS does better there, about 0.45 MOhm a finger, which is still hundreds of fingers. In a scratch copy of the netlist with an ideal 2 kOhm resistor in place of mrz, the same point gave 17.4 MHz and 78 degrees at ss_cold, and 17.5 to 27.3 MHz with about 74 degrees at the other corners. That run only shows that the rest of the sizing holds. It is not a design. The compensation needs a change of topology, for example Rz in res_xhigh_po, which the architecture names as the other option.

The IBIAS switch msw sits between the pin and the mref diode, with its gate at VDD and its source at vbn. At ss_cold vbn is 0.553 V and msw's threshold is 0.71 V, so msw runs below threshold. It carries the reference only because it has 192 fingers and because the vbn family runs at 0.21 uA a finger to hold vbn low. The drop across msw is then 54 mV, and the reference current is within 1 % of the value with msw shorted (4.77 uA against 4.81 uA, where the bench's own mirror delivers 4.8 uA). This works, but it costs the 192 switch fingers and 240 sink fingers. A switch that does not stack on the diode's VGS would remove both costs.
