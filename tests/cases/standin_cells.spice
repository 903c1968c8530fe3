* Behavioural stand-ins for the kit cells of the bench fixture, for tests of the measurement code only

* CLOCK BUFFER
* The drive is noiseless, so that the noise bench's figures hold only the stand-in's own noise
.subckt sg13g2_buf_2 X A VDD VSS
bdrive drive VSS v = v(VDD) * 0.5 * (1 + tanh((v(A) - 0.5 * v(VDD)) / 0.05))
rdrive drive X 500 noisy=0
cedge X VSS 50f ; 25 ps edges
.ends sg13g2_buf_2

* OUTPUT LOAD FLIP-FLOP
* Only the D input load; the outputs are not used
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cinput D VSS 2f
rq Q VSS 1meg noisy=0
rqn Q_N VSS 1meg noisy=0
.ends sg13g2_dfrbp_1
