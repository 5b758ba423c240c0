# Hook of the stock flow (PRE_GLOBAL_ROUTE_TCL, flow/config.mk), sourced before its pin_access:
# one access point a pin at least, where the router's default asks for three. Pin access was
# most of the flow's time on this block (143 CPU s of default pin access against 49 s with one
# point, on the same placed and clock-tree design); the detailed router (DETAILED_ROUTE_ARGS)
# takes the same setting.
if {[info procs athalf_stock_pin_access] eq ""} {
    rename pin_access athalf_stock_pin_access
    proc pin_access {args} {
        athalf_stock_pin_access -min_access_points 1 {*}$args
    }
}
