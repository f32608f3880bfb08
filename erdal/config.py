import re
import tomllib

MODELS = (("hbt", "cornerHBT.lib"), ("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"), ("mos", "cornerMOShv.lib"))


class ConfigError(RuntimeError):
    pass


# LIMITS FILE
def load_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not readable as TOML ({error})") from None


def _tables(limits, key):
    tables = limits.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise ConfigError(f"the limits' {key} entries are not tables")
    return tables


def number(table, key, where):
    if key not in table:
        raise ConfigError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


# CORNERS
def corner(limits, name):
    """Supply, temperature and model sections of a corner; a model the corner does not name is typ."""
    found = [table for table in _tables(limits, "corner") if table.get("name") == name]
    if len(found) != 1:
        raise ConfigError(f"the limits have {len(found)} corners named {name}")
    table = found[0]
    where = f"corner {name}"
    settings = {"name": name, "vdd": number(table, "vdd", where), "temp": number(table, "temp", where)}
    # The thick-oxide MOS capacitors follow the corner's process, as in signoff's header.
    sections = {model: table.get(model, "typ") for model, _library in MODELS if model != "mos"}
    sections["mos"] = table.get("process", "tt")
    for model, section in sections.items():
        key = "process" if model == "mos" else model
        if not isinstance(section, str) or not re.fullmatch(r"\w+", section):
            raise ConfigError(f"{where}: {key} = {section!r} is not a model section")
        settings[model] = f"{model}_{section}"
    return settings


# SPECIFICATION ROWS
def spec_row(limits, cell, figure):
    """The one row of a cell, not a stretch row, whose figure matches; * stands for a word."""
    pattern = re.escape(figure).replace(r"\*", r"\w+")
    rows = [row for row in _tables(limits, "spec")
            if row.get("cell") == cell and not row.get("stretch") and re.fullmatch(pattern, str(row.get("figure")))]
    if len(rows) != 1:
        raise ConfigError(f"the limits have {len(rows)} rows of {cell} with figure {figure}, not one")
    return rows[0]

