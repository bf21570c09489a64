* Receiver input pads
.subckt rx_pad pad_p pad_n in_p in_n vcc vss

* clamp the positive pad
xd_up_p vcc pad_p vss diodevdd_2kv          ; 2 kV HBM, about 25 fF at 2.0 V
xd_down_p vcc pad_p vss diodevss_2kv        ; 2 kV HBM, about 22 fF at 2.0 V

* clamp the negative pad
xd_up_n vcc pad_n vss diodevdd_2kv          ; 2 kV HBM, about 25 fF at 2.0 V
xd_down_n vcc pad_n vss diodevss_2kv        ; 2 kV HBM, about 22 fF at 2.0 V

* add pad metal
xw_pad_p pad_p vss cparasitic c=128f        ; pad stack over substrate, fills the 200 fF budget
xw_pad_n pad_n vss cparasitic c=128f        ; pad stack over substrate, fills the 200 fF budget

* connect to the termination
xr_route_p pad_p in_p vss rsil w=20u l=1u     ; short wide route, about 0.6 ohm
xr_route_n pad_n in_n vss rsil w=20u l=1u     ; short wide route, about 0.6 ohm
xw_route_p in_p vss cparasitic c=25f        ; route and termination contact
xw_route_n in_n vss cparasitic c=25f        ; route and termination contact
.ends rx_pad
