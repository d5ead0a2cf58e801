* gain 2 unless a row sets another through its parameter
.param gain = 2
