* ==============================================================================
* blocks.sp : leaf blocks and levels of the mixer
* ==============================================================================

.include bias_dac.sp
.include transconductor.sp
.include switching_pair.sp
.include if_load.sp
.include lo_bias.sp
.include replica.sp
.include reference_divider.sp
.include strongarm.sp
.include port_termination.sp
.include mixer_core.sp
.include mixer.sp
