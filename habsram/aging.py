"""NBTI aging as a threshold shift added to each aged pull-up's own delvto."""

PFET_MODEL = "msky130_fd_pr__pfet_01v8"

# Ten years of NBTI, as the pull-up threshold shift that gives a 10% saturation-current
# drop at ss_cold and 1.62 V (the aging_calibration bench holds that figure).
SHIFT_V = 0.060


def delvto_ref(instance):
    """ngspice reference to the delvto of a kit pfet instance such as xcell.xleft.xpu."""
    return f"@m.{instance.lower()}.{PFET_MODEL}[delvto]"


def age_lines(instances, shift=SHIFT_V):
    """Control lines that raise each pfet's threshold by shift on top of its own delvto.

    The kit sets delvto from the corner and the mismatch draw, so the value is read after
    parsing and the shift is subtracted from it (a more negative delvto raises |Vth|).
    """
    lines = []
    for index, instance in enumerate(instances):
        ref = delvto_ref(instance)
        lines.append(f"let fresh_delvto_{index} = {ref}")
        lines.append(f"alter {ref} = fresh_delvto_{index} - {shift:.6f}")
    return lines

