* run at ss, 1.62 V, 85 C, res high, cap high
.end
