"""Error-and-noise model of Joivane: stage-1 decisions, the MDAC residue, the back-end flash and the correction."""

STAGE1_CODES = 7    # stage-1 ones count N1, 0 to 6
FLASH_CODES = 32    # flash ones count N2, 0 to 31


def correct(n1, n2):
    """Output code from the stage-1 and flash ones counts: 16 N1 + N2, which spans 0 to 127 exactly."""
    if not 0 <= n1 < STAGE1_CODES or not 0 <= n2 < FLASH_CODES:
        raise ValueError(f"ones counts out of range: N1 = {n1}, N2 = {n2}")
    return 16 * n1 + n2
