* {device}: class supply, gate of the gate runs, drain of the junction runs, gate of the resistance runs
vhi_{device} hi_{device} 0 dc {vdd}
bgd_{device} gd_{device} 0 v = {gate}
bjd_{device} jd_{device} 0 v = {junction}
bsg_{device} sg_{device} 0 v = {step}
{gates}
xja_{device} jd_{device} {off_gate} {rail} {rail} sky130_fd_pr__{device} w={w_a} l={l} ad={ad_a} as={ad_a} pd={pd_a} ps={pd_a}
xjb_{device} jd_{device} {off_gate} {rail} {rail} sky130_fd_pr__{device} w={w_b} l={l} ad={ad_b} as={ad_b} pd={pd_b} ps={pd_b}
vst_{device} hi_{device} st_{device} dc 0
xst_{device} {static} sky130_fd_pr__{device} w={w} l={l} ad={ad} as={ad} pd={pd} ps={pd}
xdw_{device} {well} sky130_fd_pr__{device} w={w} l={l} ad={ad} as={ad} pd={pd} ps={pd}
cdw_{device} ow_{device} 0 {load}
sdw_{device} ow_{device} {start_well} pc 0 zp_precharge
xdx_{device} {exception} sky130_fd_pr__{device} w={w} l={l} ad={ad} as={ad} pd={pd} ps={pd}
cdx_{device} ox_{device} 0 {load}
sdx_{device} ox_{device} {start_exception} pc 0 zp_precharge
