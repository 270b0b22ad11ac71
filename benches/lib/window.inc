* settings that settle.inc, measure.inc and count.inc read; a deck may override them after this
let tref = 1/32768
let vth = 0.5 * dvdd_level
let min_periods = 100
let settle_limit = 16
let window_limit = 12
let step_settle = tref
let cm_ready = 0
set cm_node = xdut.cmfb_ctl
* common-mode movement over a reference cycle that ends the start-up settling
let cm_tol = 1m
