* Input termination
.subckt rx_term in_p in_n vterm vss

* terminate each side
xr_term_p in_p vterm vss rsil w=4u l=27.4u  ; 48 ohm of body plus 2 ohm of heads, 4 um for low mismatch
xr_term_n in_n vterm vss rsil w=4u l=27.4u  ; 48 ohm of body plus 2 ohm of heads, 4 um for low mismatch

* decouple the midpoint
xc_term_a vterm vss cap_cmim w=35u l=35u    ; 1.8 pF, the pair is 9 ohm of common mode at 5 GHz
xc_term_b vterm vss cap_cmim w=35u l=35u    ; 1.8 pF, split to fit beside the resistors

* add wire loads
xw_term vterm vss cparasitic c=20f          ; midpoint strap between the two sides
.ends rx_term
