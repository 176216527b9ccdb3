# Source and drain junctions

The kit's BSIM-CMG cards set bulkmod = 1 but leave the junction coefficients at the model's
defaults, and a device without asej, adej, psej and pdej has no source or drain junction at all.
Every transistor of the IP and of the benches now carries them, written as expressions of its own
fin count with the two parameters of `ip/junction.sp`:

| parameter | value a fin | what it is |
|---|---|---|
| aj (asej, adej) | 9.18e-16 m2 | one fin pitch (27 nm) by the 34 nm of diffusion between two gates |
| pj (psej, pdej) | 68 nm | the two long sides of that diffusion, 2 x 34 nm |

The figures come from the ASAP7 design-rule manual (asap7_drm_201207a.pdf under the kit's docs/),
Table 3.3.1 (FIN.S.1, fin pitch exactly 27 nm) and Table 3.4.1 (GATE.W.1, gate exactly 20 nm
wide; GATE.S.1, gate pitch exactly 54 nm; GATE.S.2, at least 34 nm between gates). We take a
fin's source or drain as its whole footprint, one fin pitch by the gate spacing, so no fin gets
less than the diffusion it really sits in. The perimeter counts the two sides that face the
neighbouring fins. The sides at the gates border the channel and are left out. The outer
diffusion of a row reaches only 25 nm past its gate (GATE.ACTIVE.EX.2), so 34 nm is the larger
of the two. Devices drawn with l = 40n or 60n keep the same 34 nm diffusion.

This is conservative for wide devices. In a layout the fins of one device sit on one merged
diffusion, so the sides between fins would partly vanish, and the fingers of a device share
their inner diffusions. We count neither. The one sharing we do count is a series stack: where a
node joins exactly the drain of one transistor and the source of another of the same type and
fin count, and nothing else of the channels, the two sit on one diffusion, and each carries half
of it (`{n*aj/2}`, `{n*pj/2}`). There are 66 such terminals in ip/ (NAND and TSPC stacks in the
divider and detector, the preset and switch stacks of the pump, the thermometer stacks of dac7,
the StrongARM latches of wcomp). tests/test_junctions.py checks every device line of ip/ and
benches/ against this rule, and the bench devices written in Python through
`pennant.blocks.junctions`.

## What a fin gets

The sidewall term dominates. With the model's defaults (area 5e-4 F/m2, sidewall 5e-10 F/m,
built-in 1 V) one fin's drain adds the capacitance below, measured from the imaginary part of
the drain current at 1 GHz in an AC run of a 10-fin device with and without the parameters
(tt, 25 C, gate and source at the bulk; NMOS and PMOS give the same figure):

| reverse bias | per fin |
|---|---|
| 0 V | 0.0345 fF |
| 0.35 V (VDD/2) | 0.0312 fF |
| 0.70 V | 0.0289 fF |

A ring node of the VCO with 270 drain fins gains about 8.4 fF at mid-supply, and every off
switch of the capbank now hangs a junction in series with its capacitor.
