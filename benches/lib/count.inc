* rising edges of both shifted ring outputs between win_start and win_stop
let npts = length(time)
* a pair of samples counts only if both lie in the window, so that no edge that meas places before
* win_start is counted and meas can always find the last counted edge
let tprev = time[0,npts-2]
let tmid = time[1,npts-1]
let inwin = (tprev ge win_start) * (tmid le win_stop)
let upa = v(ring_a) gt vth
let upb = v(ring_b) gt vth
let na = floor(mean(((upa[1,npts-1] - upa[0,npts-2]) gt 0.5) * inwin) * (npts - 1) + 0.5)
let nb = floor(mean(((upb[1,npts-1] - upb[0,npts-2]) gt 0.5) * inwin) * (npts - 1) + 0.5)
