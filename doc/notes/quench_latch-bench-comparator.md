# quench_latch bench: stand-in comparator recovery

The first stand-in comparator had a skewed input inverter with a PMOS of W/L 0.42/4 against an NMOS of W/L 4/0.5, which trips at 0.80 V. Its weak pull-up brought cmp back low 4 ns after the anode fell through the threshold. The arm flag followed it late, so the reset stayed on far longer than the arm delay intends.

The input inverter is now W/L 0.5/1 against 10/0.5 and trips at about 0.85 V at tt. cmp falls about 1.3 ns after the anode crossing, which is close to the 1.5 ns recovery allowed for the real comparator. This is a bench change only, and the cells did not change with it.
