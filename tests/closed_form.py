import math


def two_pole_ugf_pm(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    # |T|^2 = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return ugf, pm
