import json
from pathlib import Path


def load(path, error):
    """The object of named sizes in a sizes.json; anything else raises error, an exception class, with the reason."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path} is missing") from None
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{path} is not JSON: {failure}") from None
    if not isinstance(sizes, dict):
        raise error(f"{path} holds no object of named sizes")
    return sizes
