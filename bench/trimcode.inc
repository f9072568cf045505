* trim code 31 with search low, the nearest to a centred DAC (half a unit into outp)
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim5 trim5 0 0
vsearch search 0 0
