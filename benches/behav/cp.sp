* Behavioural stand-in for the charge pump (bench only): icp into VCTRL while UP is high, out
* of it while DN is high, each share following its input's level. Preset, C1's node (NC1) and
* the code pins are ignored; icp is fitted to the transistor pump by the loop bench.
.subckt cp_behav UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS icp=16.8e-6
Bcp VSS VCTRL I = {icp}*(V(UP) - V(DN))/{vdd}
.ends cp_behav
