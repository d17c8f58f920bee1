# pd: no edge reaches the detector at ss with vreg 0.7 V

Failed: the pd bench at ss (1.71 V, 125 C) with its vreg source at 0.7 V printed no clock edge at all:
the copies of A (fa) never crossed half of vreg within the run, the detector flops were never
clocked, and up, dn and the flags stayed at their reset values (up = dn = 0; the HLD read every
window as shut).

Cause: the replica paths end in the project's ls, whose floor (about 0.75 V at tt, higher at ss) is
above 0.7 V; below the floor no edge crosses into vdd.

Fix: none in the pd: its replica paths must use the same ls as the rest of the ring's crossings, and
the working span of vreg starts at the ls floor plus 50 mV (plan, voltage plan). The bench's ss run
uses vreg 0.9 V.
