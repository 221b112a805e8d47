# ----------------------------------------------------------------------
# test_rtl_params.py    Tests of the reset parameter reader
# ----------------------------------------------------------------------
import pytest

import rtl_params

MODULE = """\
// header comment with TAIL_RESET = 4'd3 in it
module esk_ctrl #(
    parameter logic [6:0]  BAND_RESET = 7'd64,
    parameter logic [3:0]  TAIL_RESET = 4'd10,   // trailing note
    /* parameter logic [3:0] TAIL_RESET = 4'd2, */
    parameter logic [15:0] GAIN_RESET = 16'h0A_A4
) (
    input logic ref_clk
);
    localparam logic [3:0] TAIL_RESET_LOCAL = 4'd7;
endmodule
"""


@pytest.fixture
def source(tmp_path):
    path = tmp_path / "esk_ctrl.sv"
    path.write_text(MODULE)
    return path


# literals
def test_literal_forms():
    assert rtl_params.parse_literal("4'd10") == 10
    assert rtl_params.parse_literal("16'h0A_A4") == 0x0AA4
    assert rtl_params.parse_literal("6'b000100") == 4
    assert rtl_params.parse_literal("'o17") == 15
    assert rtl_params.parse_literal("12") == 12


def test_literal_that_overflows_or_is_garbled_raises():
    for text in ("4'd16", "4'hG", "TAIL", "4'd", "2+3", ""):
        with pytest.raises(rtl_params.ParameterError):
            rtl_params.parse_literal(text)


# parameter list
def test_reads_the_parameter_and_not_comments_or_localparams(source):
    assert rtl_params.reset_value("TAIL_RESET", source) == 10
    assert rtl_params.reset_value("BAND_RESET", source) == 64
    assert rtl_params.reset_value("GAIN_RESET", source) == 0x0AA4


def test_missing_or_doubled_parameter_raises(source, tmp_path):
    with pytest.raises(rtl_params.ParameterError):
        rtl_params.reset_value("FINE_RESET", source)
    with pytest.raises(rtl_params.ParameterError):
        rtl_params.reset_value("TAIL_RESET_LOCAL", source)
    doubled = tmp_path / "doubled.sv"
    doubled.write_text(MODULE.replace("GAIN_RESET = 16'h0A_A4", "TAIL_RESET = 4'd9"))
    with pytest.raises(rtl_params.ParameterError):
        rtl_params.reset_value("TAIL_RESET", doubled)


def test_garbled_value_or_file_raises(source, tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(MODULE.replace("4'd10", "TAIL_DEFAULT"))
    with pytest.raises(rtl_params.ParameterError):
        rtl_params.reset_value("TAIL_RESET", garbled)
    with pytest.raises(rtl_params.ParameterError):
        rtl_params.reset_value("TAIL_RESET", tmp_path / "missing.sv")
    headless = tmp_path / "headless.sv"
    headless.write_text("module esk_ctrl (input logic ref_clk);\nendmodule\n")
    with pytest.raises(rtl_params.ParameterError):
        rtl_params.reset_value("TAIL_RESET", headless)


# the logic as it stands
def test_tail_reset_of_the_logic():
    value = rtl_params.reset_value("TAIL_RESET")
    assert isinstance(value, int) and 0 <= value < 16
