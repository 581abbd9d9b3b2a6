* stand-in comparator: offset, trim step, regeneration time constant and input gain
.param offset=7m step=3m tau=0.1n gain=1
