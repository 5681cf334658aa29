vtg_{device}_{index} tab_g_{device}_{index} tab_g dc 0
xt_{device}_{index} tab_d tab_g_{device}_{index} tab_s {bulk} sky130_fd_pr__{device} w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
