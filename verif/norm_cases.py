# ----------------------------------------------------------------------
# norm_cases.py    Normalization cases outside the logic bench
# ----------------------------------------------------------------------
from cold_start import sweep_tests
from rtl_cases import normalization


async def normalization_point(dut, point, figures):
    await normalization(dut, figures, point["gain"], point["code"], point["side"], point["corner"])


sweep_tests(globals(), normalization_point)
