* Supply route of the chip's grid, pad and package, between a bench source and a supply pin
.subckt supply_route source pin l=100p r=0.3
lroute source mid {l}
rroute mid pin {r}
.ends supply_route
