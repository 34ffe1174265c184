# Multiplier fixture

`op.csv` holds ngspice's operating point of the multiplier's core device M1 at the bias that the hand analysis solves, at every corner, with zero input and with 50 mV on the X input (drain current, gm/I and gmb/I). It is remade with `python3 -m northresh_cells.analysis multiplier --simulate`. No rebuilt check compares it with a fresh run, because that command exits 1 while kappa_b misses its 10 percent at the hot corners, so `make analysis` does not run it.
