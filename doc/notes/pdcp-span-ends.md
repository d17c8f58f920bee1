# pdcp: code 31 at the span's ends

These runs are of the pump and pdcp bench of doc/attempts/detector_offset-4.md, which are not in the tree.

What failed: the pdcp bench's nominal runs add code 31 at pre_lo and at vdd - 0.25 V. Neither end
gives an offset within 15 ps at slow-cold; the low end misses at tt and ss as well, and the top at
ff.

| run | end | what the windows show |
|---|---|---|
| tt, 27 C, 1.8 V | pre_lo | crossing near +80 ps; at +84 ps of error at A the up pulse leaves the detector only 6 ps wider than the dn pulse |
| ss, -40 C, 1.71 V | pre_lo | no dn pulse at all (up 866 ps, dn 0 in every window): net UP at every error |
| ss, -40 C, 1.71 V | vdd - 0.25 V | +92.0 ps; the detector's widths follow the error, the pump gives about 8.6 fC of net DN at equal widths |
| ss, 27 C, 1.71 V | pre_lo | no dn pulse at all |
| ss, 27 C, 1.71 V | vdd - 0.25 V | about +16 ps (pump part +22 ps, 2.6 fC of net DN at equal widths) |
| ff, 27 C, 1.89 V | pre_lo | +10.1 ps (detector part +10.9 ps) |
| ff, 27 C, 1.89 V | vdd - 0.25 V | -29.2 ps (pump part -33 ps, 5.8 fC of net UP at equal widths) |

These are schematic runs (build/h-pump/pdcp4_tt, pdcp5_ssc, pdcp8_ss, pdcp9_ff; the split takes the
error at which up and dn leave the detector equally wide as the detector's part). At pre_lo the
shift is in the detector's replica paths, whose level shifters work near their floor there (vreg
about 0.94 V at slow-cold), not in the pump: the pump's charge follows the pulse widths at 135 uA.

At the top the pump alone shows it: at ss, -40 C, 1.71 V, code 31 and vctrl 1.46 V, up and dn held
on agree within 1% (89.2 and 90.1 uA), but equal 200 ps pulses give 10.4 fC of UP and 18.8 fC of DN
(scratch copy of the cp bench's pulse runs). About half of the UP pulse is lost in the PMOS pair's
switch-over, whose gates must fall below about 0.45 V there (sp near 1.5 V, |Vt| about 1.05 V at
slow-cold), while the dn lines still switch the lvt pair fully. At ff the same switch-over leaves
net UP instead, and the top's offset swings from +92 ps at slow-cold to -29 ps at ff.

Fix: not done. The low end needs the level shifters' floor kept below pre_lo with margin at
slow-cold (the detector's lsm and the bias block's pre_lo). The top needs the UP pair to hand over
near mid-swing at the top of the span: pfet_01v8_lvt steering switches (L at least 0.35) or a switch
drive whose levels follow vctrl.
