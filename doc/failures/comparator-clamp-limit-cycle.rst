Clamp loop rests on two integrators
===================================

What failed
    The clamp bench (benches/clamp.sp), with a bench current into ncmp,
    found no phase margin at any corner: ncmp rang by 50 to 350 mV peak to
    peak at small currents on both ranges and fell below 0 V at 2 FS with
    an ideal source. This is the limit cycle behind the sink flag.

Cause
    Each output gate was driven from a node where a mirror current was
    compared with a fixed one, so near the knee that node had no resistance
    to ground and integrated, as ncmp does. Two integrators in one loop
    leave no phase margin, and the gates also had to slew from the rails
    before the clamp conducted.

Fix
    ncmp is held by an NMOS follower from vdd, which sources current when
    ncmp falls, and an NMOS switch from ncmp to dump, which sinks it when
    ncmp rises. Both have ncmp as a terminal, so each conducts as soon as
    ncmp moves, without the loop. The sense pair, on resistive loads, only
    sharpens them through coupling capacitors to their gates, and its
    finite gain keeps the loop at one integrator. The clamp bench reads a
    phase margin of 61.2 degrees or more at tt, ss_cold and ff_hot on both
    ranges, with under 3 mV of ripple. The sink flag is removed.
