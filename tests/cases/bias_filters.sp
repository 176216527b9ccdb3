* Test input: the bias filters' elements as the interface names them, first values
.subckt vlbf IN OUT FBYP VDD VSS
Rf IN OUT {320k*rscale}
Cf OUT VDD {20p*cscale}
.ends vlbf

.subckt vco_cell INP INN OUTP OUTN VCTRL VLB INJP INJN FBYP VDD VSS
Rnb nb nbf {100k*rscale}
Cnb nbf VSS {20p*cscale}
.ends vco_cell
