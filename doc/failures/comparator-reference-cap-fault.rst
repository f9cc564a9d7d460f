Reference capacitor fault no longer caught
==========================================

What failed
    The planted fault comparator_reference_cap (nref's MIM capacitor at a
    tenth of its width) left model_comparator_offset at 0.0625 LSB, as
    without it, against the 0.3 LSB it must exceed. At a hundredth of its
    area the figure was the same (model bench, tt, low range,
    convert = 0, on a patched copy).

Cause
    The sink switch and its copy on nref give ncmp and nref each a path of
    about 1 uS to dump. The release charge on a smaller nref decays within
    the integration, so nref's capacitance no longer sets the threshold.

Fix
    None in the design, which should not be made worse to catch a fault.
    The patch still applies; the fault list needs a case that this
    comparator does feel, for example the follower copy on nref left out.
