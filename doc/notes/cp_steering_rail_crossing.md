# cp: steering pairs driven by rail-to-rail lines crossing at vdd/2 swallow the UP pulse

What failed: lvt steering pairs (PMOS W 16 L 0.35, NMOS W 4 L 0.15) driven by matched
true/complement lines crossing near vdd/2 gave 0.13 fC for a 100 ps UP pulse at vctrl = 0.4 V
(5 fC expected) and static offsets of -189 ps (0.4 V), -70 ps (vdd/2) and +80 ps (vdd - 0.4 V)
at tt, code 10, though DC matching was 0.005%.
Cause: with its gate at 0 V the conducting PMOS switch holds its source sp at |Vgs| (~0.6 V) when
vctrl is low; with both gates at the 0.9 V crossing sp must rise to ~1.4 V for either to conduct.
The source's current (50 uA) has to charge sp's ~80 fF by 0.8 V first, which takes longer than
the pulse. The NMOS pair does the same at the top of the compliance. A crossing at mid-swing only
works if the gate swing is referred to the pair's common node (low-swing lines whose levels follow
vctrl), not to the rails.
Fix: not done. cp keeps the skewed rail-to-rail drivers (make before break) with smaller switches
(cp_switch_channel_charge.md); a low-swing drive is the open step.
