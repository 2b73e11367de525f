* PIXEL AND REFERENCE FOLLOWERS
* Gate level for a 1.0 V pin at tt.
.param vref_gate=1.61
Vreference reference_gate 0 {vref_gate}
Xref reference_gate vref pixel_supply pixel_follower
Xpixel1 gate1 vin1 pixel_supply pixel_follower
Xpixel2 gate2 vin2 pixel_supply pixel_follower
Xpixel3 gate3 vin3 pixel_supply pixel_follower
Xpixel4 gate4 vin4 pixel_supply pixel_follower
Xpixel5 gate5 vin5 pixel_supply pixel_follower
Xpixel6 gate6 vin6 pixel_supply pixel_follower
Xpixel7 gate7 vin7 pixel_supply pixel_follower
Xpixel8 gate8 vin8 pixel_supply pixel_follower
Xpixel9 gate9 vin9 pixel_supply pixel_follower

