# divn: counter reset fought the TSPC precharge

What failed: tb/divn.sp quick run at tt, N = 10: divn power rose from 0.21 to 0.26 mW when the
ripple counter's reset was moved from wq to armed (held longer).

Cause: the reset NMOS pulled the dynamic node y straight to vss; while a bit's clock was low the
precharge PMOS was on against it, a static current for as long as the reset lasted.

Fix: the reset NMOS goes to the clock foot (it acts only while clk is high, when the precharge is
off); while clk is low the reset PMOS on the floating qb node does the work. Power 0.10 mW.
