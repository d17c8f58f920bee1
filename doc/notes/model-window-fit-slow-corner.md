# Model: the window fit found no band at ss

**Failed.** The model bench stopped at ss after the line fit with "no band of the fitted line
reaches 500 MHz", although band 0 reaches 569 MHz there.

**Cause.** The window run needs the ring 20% faster than N times the reference, so that it parks
4 ns early inside the reference's long high phase. At 50 MHz and N = 10 that is 625 MHz, which
no band reaches inside the fitted span at ss. The message named 500 MHz, not the speed the run
needs.

**Fix.** Where no band holds the 50 MHz point inside the middle 80% of its span, the window run
takes a 45, 40 or 35 MHz reference, and the first that fits is used. At ss it runs from 45 MHz
at 1.37 V in band 0. At tt and ff the choice is as before.
