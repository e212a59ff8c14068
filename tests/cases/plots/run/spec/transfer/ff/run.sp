* run at ff, 1.98 V, 85 C, res low, cap low
.end
