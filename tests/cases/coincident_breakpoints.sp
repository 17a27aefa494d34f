two sources that break at the same nominal time, 113 us into a run
* The repeated word and the frame end both break at 112.667 us, computed two ways.
* The deck needs no transistor and no XSPICE model to show the short steps.
.param t_frame=6.0u words=3 bit={1/450k} ramp=50n
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0 {t_frame+16*bit} 1) r={t_frame}
Vframe frame 0 pwl(0 0 {t_frame+words*16*bit} 0 {t_frame+words*16*bit+1n} 1)
Rtx tx 0 1k
Rframe frame 0 1k
.tran 5n {t_frame + words*16*bit + 0.5u} 0 200p
.control
set num_threads=1
set numdgt=17
run
wrdata $outfile v(tx)
.endc
.end
