Clamp catches the cell current too late
=======================================

What failed
    With the clamp sensing ncmp through the coupling capacitors, which were
    zeroed in reset, ncmp ran from 0.09 to 1.6 V at plus and minus 2 FS on
    the high range (tt). Every cascode on ncmp left saturation.

Cause
    The clamp saw nothing until the reset was released, and then the whole
    current, up to 80 uA, moved ncmp at 200 mV/ns while the clamp output
    gates slewed for 4 to 5 ns.

Fix
    The coupled gates and the preamplifier loads are zeroed only while the
    cells are away from ncmp (zero is rst and not a_c), and the reset switch
    is a minimum NMOS and PMOS pair of 3 to 10 kohm. In clock 5 ncmp moves by
    the current times that resistance and the clamp takes the current
    before release. ncmp then stayed within 0.45 to 0.97 V at tt, high
    range. The join of the cells in clock 5 still moves ncmp before the
    clamp acts (see ncmp-window-margins).
