* Whole macro through the four words

.include ../circuits/clasp_beam_shifter.spice

* words 00, 01, 10 and 11, each applied one edge after ready
.param word_bits=2 t_word1=656.25n t_word2=906.25n t_word3=1156.25n t_end=1.44u
.csparam t_word1={t_word1}
.csparam t_word2={t_word2}
.csparam t_word3={t_word3}
vw0 w0s 0 pwl(0 0 {t_word1} 0 {t_word1+1n} {vdd} {t_word2} {vdd} {t_word2+1n} 0 {t_word3} 0 {t_word3+1n} {vdd})
rw0 w0s word_0 50
vw1 w1s 0 pwl(0 0 {t_word2} 0 {t_word2+1n} {vdd})
rw1 w1s word_1 50
xdut rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 ready vdd 0 clasp_beam_shifter

.include function.inc
.end
