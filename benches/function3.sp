* 3-bit macro through the eight words

.include ../circuits/clasp_beam_shifter3.spice

* words 3, 4, 0, 1, 2, 6, 7 and 5, each applied one edge after ready
* The first word steps the phase 135 deg from the reference, so wake-up is read from its state, which holds
* more than five gate time constants (about 30 ns) before the next change. Three of the changes move the
* swap, and the first moves all three bits.
.param word_bits=3 t_word1=656.25n t_step=250n
.param t_word2={t_word1+t_step} t_word3={t_word1+2*t_step} t_word4={t_word1+3*t_step}
.param t_word5={t_word1+4*t_step} t_word6={t_word1+5*t_step} t_word7={t_word1+6*t_step}
.param t_end={t_word7+283.75n}
.csparam t_word1={t_word1}
.csparam t_word2={t_word2}
.csparam t_word3={t_word3}
.csparam t_word4={t_word4}
.csparam t_word5={t_word5}
.csparam t_word6={t_word6}
.csparam t_word7={t_word7}
.csparam word_0=3
.csparam word_1=4
.csparam word_2=0
.csparam word_3=1
.csparam word_4=2
.csparam word_5=6
.csparam word_6=7
.csparam word_7=5
vw0 w0s 0 pwl(0 {vdd} {t_word1} {vdd} {t_word1+1n} 0 {t_word3} 0 {t_word3+1n} {vdd} {t_word4} {vdd} {t_word4+1n} 0 {t_word6} 0 {t_word6+1n} {vdd})
rw0 w0s word_0 50
vw1 w1s 0 pwl(0 {vdd} {t_word1} {vdd} {t_word1+1n} 0 {t_word4} 0 {t_word4+1n} {vdd} {t_word7} {vdd} {t_word7+1n} 0)
rw1 w1s word_1 50
vw2 w2s 0 pwl(0 0 {t_word1} 0 {t_word1+1n} {vdd} {t_word2} {vdd} {t_word2+1n} 0 {t_word5} 0 {t_word5+1n} {vdd})
rw2 w2s word_2 50
xdut rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 word_2 ready vdd 0 clasp_beam_shifter3

.include function.inc
.end
