# chosen from the committed fits and from runs of the tran, dc, step and limiter benches, as the note SKY130 channel and mux2 describes, until bieswitchsizer size writes this file
set size(w_switch_um) 2200
set size(l_switch_um) 0.5
set size(fingers_switch) 22

set size(w_driver_um) 160
set size(l_driver_um) 0.5
set size(fingers_driver) 8
set size(w_headroom_um) 800
set size(l_headroom_um) 1
set size(fingers_headroom) 40

set size(n_clamp) 3
set size(w_clamp_um) 1
set size(l_clamp_um) 2
set size(w_follower_um) 80
set size(l_follower_um) 0.5
set size(fingers_follower) 4
set size(r_reference_ohm) 6500000
set size(l_reference_segment_um) 440.73
set size(w_reference_cap_boot_um) 25
set size(l_reference_cap_boot_um) 25
set size(w_reference_cap_com_um) 30
set size(l_reference_cap_com_um) 30

# Bridges across the two reference bias segments. Without them K3 follows a
# fast rise of BOOT through CKB and CKC while KR stays, and RKA held 5.68 V
# against the 5.0 V of a segment 4.6 ns after the first enable of the
# resistive end at sf, -40 C, VC 5.5 V (signoff run on commit 3421a24).
set size(w_reference_bridge_um) 10
set size(l_reference_bridge_um) 10

set size(w_resistor_um) 0.35
set size(r1_ohm) 1000000
set size(r2_ohm) 400000
set size(r_hold_ohm) 1000000
set size(l_r1_segment_um) 67.805
set size(l_r2_segment_um) 27.147
set size(l_hold_segment_um) 67.805
set size(w_bridge_um) 22
set size(l_bridge_um) 22

set size(w_turnoff_um) 16
set size(l_turnoff_um) 0.5
set size(fingers_turnoff) 2
# The turn-off clamp carries the whole kick current for as long as the kick
# lasts. With the kick held on at VC 5.5 V, three diodes of W 50 um and
# L 0.5 um hold BOOT less Q at 3.54 V to 4.20 V over the corners, inside the
# 5.0 V of RQU and CQ (tclsh doc/kick_hand.tcl).
set size(w_turnoff_clamp_um) 50
set size(l_turnoff_clamp_um) 0.5
set size(fingers_turnoff_clamp) 2
set size(r_release_ohm) 500000
set size(l_release_um) 67.805
set size(w_turnoff_cap_um) 10
set size(l_turnoff_cap_um) 10
set size(w_kick_um) 4
set size(l_kick_um) 0.5

set size(w_enable_um) 10
set size(l_enable_um) 0.5
set size(w_pulldown_um) 80
set size(l_pulldown_um) 0.5
set size(fingers_pulldown) 4

set size(w_logic_n_um) 2
set size(w_logic_p_um) 3
set size(l_logic_um) 0.5
set size(w_detector_n_um) 4
set size(w_detector_p_um) 1
set size(w_sense_um) 1

# gate limiter, sized in the note Gate limiter of the SKY130 driver
set size(w_limiter_reference_um) 250
set size(l_limiter_reference_um) 1
set size(fingers_limiter_reference) 10
set size(w_limiter_keeper_um) 100
set size(l_limiter_keeper_um) 0.5
set size(fingers_limiter_keeper) 5
set size(w_limiter_bias_um) 1
set size(l_limiter_bias_um) 1
set size(r_limiter_bias_ohm) 5000000
set size(l_limiter_bias_resistor_um) 678.05
set size(w_limiter_bias_cap_um) 10
set size(l_limiter_bias_cap_um) 10
set size(w_limiter_lift_um) 22.5
set size(l_limiter_lift_um) 22.5
set size(w_limiter_stack_um) 700
set size(l_limiter_stack_um) 0.5
set size(fingers_limiter_stack) 28
set size(w_limiter_shunt_um) 140
set size(l_limiter_shunt_um) 1
set size(fingers_limiter_shunt) 7
set size(w_limiter_block_um) 72
set size(l_limiter_block_um) 0.5
set size(fingers_limiter_block) 3
