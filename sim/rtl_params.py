# ----------------------------------------------------------------------
# rtl_params.py    Reset parameters read from the loop logic
# ----------------------------------------------------------------------

import re
from pathlib import Path

TOP = Path(__file__).resolve().parents[1] / "rtl" / "esk_ctrl.sv"

# SystemVerilog literal forms accepted for a reset value
BASES = {"d": 10, "h": 16, "b": 2, "o": 8}


class ParameterError(RuntimeError):
    pass


def parse_literal(text):
    text = text.strip().replace("_", "")
    match = re.fullmatch(r"(\d+)?'([sS]?)([dDhHbBoO])([0-9a-fA-F]+)", text)
    if match:
        width, _, base, digits = match.groups()
        try:
            value = int(digits, BASES[base.lower()])
        except ValueError as error:
            raise ParameterError(f"literal {text!r} is not a number") from error
        if width is not None and value >= 2 ** int(width):
            raise ParameterError(f"literal {text!r} does not fit its width")
        return value
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise ParameterError(f"literal {text!r} is not a plain sized or decimal number")


def reset_value(name, source=TOP):
    # Only the module's parameter list is read, so a localparam or an
    # override in an instance of the same name can never be taken instead.
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {source}: {error}") from error
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    header = re.search(r"\bmodule\s+\w+\s*#\s*\((.*?)\)\s*\(", text, flags=re.S)
    if not header:
        raise ParameterError(f"no parameter list in {source}")
    pattern = rf"\bparameter\b[^,=]*?\b{re.escape(name)}\s*=\s*([^,]+?)\s*(?:,|$)"
    found = re.findall(pattern, header.group(1).strip(), flags=re.S)
    if len(found) != 1:
        raise ParameterError(f"{name} is declared {len(found)} times in the parameters of {source}")
    return parse_literal(found[0])
