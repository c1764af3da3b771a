"""The whole-receiver bench's packet and wake-up timing (Amble-wake architecture, "Benches")."""

PD_FALL_S = 5e-6            # the power-down pin falls 5 us into every whole-receiver run
CHIP_S = 10e-6              # 100 kchip/s
FIRST_CHIP_S = 106.37e-6    # 1.9 us after READY, off the 1-us reference grid on purpose
# four preamble chips 1010, then four data chips 1001; 1 = carrier on
CHIPS = (1, 0, 1, 0, 1, 0, 0, 1)


def chip_starts() -> list[float]:
    return [FIRST_CHIP_S + i * CHIP_S for i in range(len(CHIPS))]
