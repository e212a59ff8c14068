* run at ss, 1.62 V, -20 C, res high, cap high
.end
