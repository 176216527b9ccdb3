# The loop bench at ss and ff

Runs of `signoff sim signoff/pennant.toml loop --corner ss` and `--corner ff` (schematic).

## ff (0.735 V, -40 C): the bench's runs stop
The oscillator's measuring runs (VCO with divider, output buffer, DAC and bias, started with uic
from the references' operating point) stop in ngspice with 'Timestep too small' a few ns in,
the node named being a static control pin (en, n0). Tried on the same deck (band 4 or 6, 3 to
11 ns), each recorded here:

| change | result |
|---|---|
| pins through 1 kOhm (first form) | stops at 0.15 ns (band 4) |
| pins through 100 Ohm | stops at 2.7 ns |
| pins through 10 Ohm (kept) | band 4 runs the whole 11 ns; band 6 stops at 0.16 ns |
| pins driven directly | band 6 runs 3 ns (not run longer) |
| gear integration; trap with trtol=1 | band 6 stops at 7.75 ns |
| trap with xmu=0.4; with rshunt=1e9 as well | band 6 stops at 8.25 ns |
| trap with gmin=1e-10; with rshunt=1e9 | band 6 stops at 0.16 ns |
| cshunt=1e-17 on every node (1k pins) | band 4 stops at 2.9 ns |

The blocks' own benches run at ff/-40 C (doc/notes/: the VCO top, the divider from a supply
ramp, bias, pump, DAC); what the whole set adds is not found yet. Rows `lock_corners` and
`model_agreement` stand in signoff/pending for it. Next: find which block's devices leave the
model's range (a run with every block but one, in turn), then mend that block.

## ss (0.665 V, 125 C): locks
`signoff sim signoff/pennant.toml loop --corner ss` (schematic): band 1 chosen by the search
(3.921 GHz at VPRE), lock at VCTRL 0.385 V, Kvco 2.25 GHz/V (0.56 /V), pump 18.30/18.29 uA,
R1 8.16 kOhm, C1 70.4 pF, C2 3.52 pF, model bandwidth 4.82 MHz; settled_err_pct 0.344 % of
Tref (limit 2), agree_err_pct 7.36 % (limit 20), power 3.66 mW, 1648 s of CPU for the 300 ns run.
