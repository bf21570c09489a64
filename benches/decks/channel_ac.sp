Backplane channel S21 between 50 ohm ports
.include header.spice
.include cells.spice
.include backplane.sp

* differential port, 2 V open circuit behind 50 ohm per side, so S21 reads as v(b_p,b_n)
vsp sp 0 dc 1 ac 1
vsn sn 0 dc -1 ac 1 180
rsp sp a_p 50
rsn sn a_n 50
xchannel a_p a_n b_p b_n backplane
rlp b_p 0 50
rln b_n 0 50

.control
* DC loss
op
let dc_gain = v(b_p) - v(b_n)
let dc_loss_db = -20 * log10(dc_gain)
print dc_loss_db

* S21 on a 25 MHz grid from DC for the FFT check
ac lin 1601 0 40e9
let s21 = v(b_p) - v(b_n)
let s21_db = db(s21)
meas ac s21_5g_db find s21_db at=5e9
meas ac s21_10g_db find s21_db at=10e9
let channel_loss_db = -s21_5g_db
let channel_loss_10g_db = -s21_10g_db
print channel_loss_db channel_loss_10g_db
set wr_singlescale
set wr_vecnames
wrdata channel_ac.data s21
.endc
.end
