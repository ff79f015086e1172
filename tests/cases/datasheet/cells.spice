* The cells of bench sheet_response
* rt_channel, extracted by the project
* rt_channel
.subckt rt_channel in bus vmid vmref on vddh vddl vss
.ends
* rt_ls
.subckt rt_ls in out
.ends
