* chopper state a unless a row sets chop through its parameter
.param chop = 0
