# Model: the line's delay became NaN at the first Newton iteration

**Failed.** line.va's operating point failed ("singular matrix", outputs -nan) at every vctrl.

**Cause.** Newton starts with every node at 0 V, so vctrl - v0 = -0.45 V. The softplus
vsoft * ln(1 + exp(x / vsoft)) rounds to exactly 0 there (1 + 3e-20 = 1 in double), the fitted
delay k / softplus became inf, and the smooth cap d * dmax / (d + dmax) gave inf / inf = NaN.
A first try, dline * dmax / (dline + dmax) with dmax = 100 ns, also shortened a 2 ns delay by
2%: the cap must sit far above any working delay.

**Fix.** softplus written as max(x, 0) + vsoft * ln(1 + exp(-|x| / vsoft)) + 0.1 mV (never 0,
exp never overflows); dmax = 10 us. The ring bench (model/line_cal.cir) checks the delay
against the fit within 0.05% from 0.65 to 1.55 V.
