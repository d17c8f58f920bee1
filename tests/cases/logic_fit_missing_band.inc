* fit without band 3
.param line_k_0 = 0.45n line_v0_0 = 0.45
.param line_k_1 = 0.675n line_v0_1 = 0.45
.param line_k_2 = 0.90n  line_v0_2 = 0.45
