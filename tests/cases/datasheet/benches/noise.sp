small noise
.param f_spot=100k f_start=10k f_stop=1meg
.end
