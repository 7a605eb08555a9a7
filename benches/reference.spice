* Bench reference current: 20 uA pushed into iref from a rail at vdd, falling to
* zero as the pin nears the rail, so a macro that cuts iref off draws nothing
viref_rail iref_rail 0 {vdd}
biref iref_rail iref I = 20u*tanh(max(v(iref_rail)-v(iref),0)/0.1)
