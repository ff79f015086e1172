* ==============================================================================
* rt_leaves.sp  schematics of every leaf block of rt_core
* ==============================================================================

* A bench of a drawn block's own configuration includes this beside rt_core.
* signoff drops the copy of the block that the configuration lists with its
* layout and simulates its extraction instead.
.include spice/rt_channel.sp
.include spice/rt_ls.sp
.include spice/rt_bias.sp
.include spice/rt_vmid.sp
.include spice/rt_buffer.sp
.include spice/rt_pad.sp
