small psrr
.param f_low=100k f_high=1meg f_top=10meg
.end
