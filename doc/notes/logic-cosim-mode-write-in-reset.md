# Logic in the loop model: the first MODE write lost in reset

Failed: the logic bench's loop scenario that starts at N = 4 and 100 MHz (tb/logic_loop.sv,
scenario 1) never locked. The divider counted 10 edges a cycle, the line read slow in every band,
and BRACKET stepped off band 0 with cal_fail set.
Cause: the d_cosim wrapper (model/ctrl_cosim.sv) wrote MODE on the first reference edge after `en`
rose and then remembered the code as written. The logic's reset synchroniser holds it in reset for
two edges after `en` rises, so that write was dropped and MODE kept its reset value (N = 10).
Fix: the wrapper now writes MODE on every edge until the logic's `nsel` shows the deck's code
(codes 6 and 7 are never written), so a write lost in reset is repeated.
