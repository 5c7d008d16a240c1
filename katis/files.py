import tomllib
from pathlib import Path


def read_toml(path, error):
    """A TOML file as a dict; an unreadable or garbled file raises `error` with the reason."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as err:
        raise error(f"{path}: cannot read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: not TOML ({err})") from None
