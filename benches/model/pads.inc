* ----------------------------------------------------------------------------
* pads.inc  electrode pads of the model's ratio bench
* ----------------------------------------------------------------------------
* OUT and RET leave the die through the kit's analog pad, as in the channel
* benches. The pad cells tie their rppd bodies to the global node sub!.
xpad_out 0 VDD 0 VDD OUT out_core sg13g2_IOPadAnalog_merged
xpad_ret 0 VDD 0 VDD RET ret_core sg13g2_IOPadAnalog_merged
.global sub!
vsubstrate sub! 0 0
