# mux_tap: instance names XTb and Xtb collided

Failed: ngspice stopped with "device already exists" in mux_tap.
Cause: ngspice folds names to lower case; the Tb inverter XTb and the level-4 NAND Xtb became one name.
Fix: the Tb inverter is Xc. Instance names in a subcircuit must differ in more than case.
