"""Finger limits of the generator's frame, in nm, for the sizing studies."""

# pSD_i and the ties bound the device rows, and a finger narrower than a contact with its
# Activ enclosure cannot be contacted; tests/test_frame.py holds these to the built models
PMOS_FINGER_MAX = 1240
NMOS_FINGER_MAX = 960
FINGER_MIN = 300
FINGER_GRID = 5


def fewest_fingers(total, widest, most):
    """The fewest fingers, at most `most`, each within the limits and on the grid, that make up total nm; None if none do."""
    if isinstance(total, bool) or not isinstance(total, int) or total <= 0:
        return None
    for count in range(1, most + 1):
        if total % (count * FINGER_GRID) == 0 and FINGER_MIN <= total // count <= widest:
            return count
    return None
