# ============================================================================
# template.py    reader of the shared slice template
# ============================================================================

from pathlib import Path

import yaml

DEFAULT_PATH = Path(__file__).resolve().parents[1] / "layout" / "slice_template.yaml"


class TemplateError(Exception):
    pass


class Template(dict):
    """Template keys, plus the path they were read from."""

    def __init__(self, data, path):
        super().__init__(data)
        self.path = str(path)


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load(path=None):
    path = Path(path) if path is not None else DEFAULT_PATH

    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read template ({error.strerror})") from error

    try:
        template = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise TemplateError(f"{path}: not valid YAML ({error})") from error

    if not isinstance(template, dict):
        raise TemplateError(f"{path}: template is not a mapping of keys")

    return Template(template, path)


# ----------------------------------------------------------------------------
# Key access
# ----------------------------------------------------------------------------

def require(template, key):
    source = getattr(template, "path", "slice template")
    value  = template

    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise TemplateError(f"{source}: missing key {key}")
        value = value[part]

    if value is None:
        raise TemplateError(f"{source}: key {key} has no value")
    return value


def require_number(template, key):
    value = require(template, key)

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{getattr(template, 'path', 'slice template')}: key {key} is not a number")
    return value
