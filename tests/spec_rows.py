# ----------------------------------------------------------------------
# spec_rows.py    Rows of the specification's limits file, by name
# ----------------------------------------------------------------------
import pathlib
import tomllib

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "eskstepclock.limits.toml"

with open(LIMITS, "rb") as stream:
    ROWS = {row["name"]: row for row in tomllib.load(stream)["spec"]}
