# Line and pump fits for the icp table

These files hold the transistor line, pump and preset fits from which `model/ctrl_icp_table.py`
designs the logic's pump table. The `model_bw` bench writes each one as `loop_fit.json` in its run
folder. The three here come from its runs at tt, ss and ff on the schematic, with the blocks of
commit 504abb3.

| Corner | pre_lo | pre_v | pre_hi | Loop capacitance |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.819 V | 1.028 V | 1.205 V | 6.16 pF |
| ss (1.71 V, 125 C) | 0.739 V | 0.960 V | 1.160 V | 6.91 pF |
| ff (1.89 V, -40 C) | 0.869 V | 1.062 V | 1.221 V | 5.46 pF |

When a block of the line, the regulator, the bias or the pump changes, you run `model_bw` at each
corner, copy its `loop_fit.json` here under the corner's name, and run
`python3 model/ctrl_icp_table.py`. It prints the case items of `icp_table` and `icp_safe` for
`rtl/redmul_ctrl.sv`, and `tests/test_logic_icp.py` checks that the RTL holds them.
