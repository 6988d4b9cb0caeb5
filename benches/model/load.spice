* model: the load alone, each output sunk by its share of the rest current and the next stage's cload
xload VDD VSS outp outn load
ip outp 0 dc {iload} ac {drive_p}
in outn 0 dc {iload} ac {drive_n}
clp outp 0 {cload}
cln outn 0 {cload}
vdd VDD 0 dc {vdd}
vss VSS 0 0
