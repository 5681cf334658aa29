vgi_{device}_{index} gd_{device} g_{device}_{index} dc 0
xg_{device}_{index} {rail} g_{device}_{index} {rail} {rail} sky130_fd_pr__{device} w={w} l={l} ad={ad} as={ad} pd={pd} ps={pd}
