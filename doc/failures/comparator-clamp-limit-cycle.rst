Clamp loop rests on two integrators
===================================

What failed
    In the clamp bench (benches/clamp.sp), with a bench current into ncmp,
    the sign-off clamp rings about its working point by up to 227 mV peak
    to peak (ss_cold, low range), 92 mV at tt and 23 mV at ff_hot, always
    at currents of 8 LSB to FS/4 near the knee, and ncmp falls below 0 V at
    2 FS with an ideal source. This is the limit cycle behind the sink
    flag. Linearized at the same working points the loop shows 74 to 80
    degrees, because the cycle is a relaxation of a node that switches.

Cause
    Each output gate is driven from a node where a mirror current is
    compared with a fixed one. Near the knee that node has no resistance to
    ground and integrates, as ncmp does, and the gate must slew from a rail
    before the clamp conducts at all.

Fix
    Not in the sign-off comparator. A clamp of an NMOS follower from vdd
    into ncmp and an NMOS switch from ncmp to dump (commits 15597ea and
    a0b0ad6) conducts as soon as ncmp moves, because both devices have ncmp
    as a terminal, and its sense pair on resistive loads only sharpens
    them. At tt, ss_cold and ff_hot on both ranges it held every stack on
    ncmp to at least 78 mV at plus and minus FS and 79 mV at plus and minus
    2 FS, except 25 mV at plus 2 FS at ss_cold on the high range (cycles =
    8, extracted core), read 61.4 degrees or more in the clamp bench with
    at most 2.2 mV of ripple, and needs no sink flag. It is not adopted
    because of comparator-sink-switch-signal.
