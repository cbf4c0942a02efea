# ---------------------------------------------------------------------------
# kit.py  kit files: layer maps, rules and device recipes
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import yaml

KIT_DIR = Path(__file__).resolve().parent.parent / "kits"
KNOWN_KITS = ("sky130A", "ihp-sg13g2")


class KitError(ValueError):
    pass


@dataclass
class Kit:
    name: str
    grid: int
    backend: str
    rules: dict
    devices: dict
    magic_layers: dict
    magic_contacts: dict
    gds_layers: dict
    path: Path

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"{self.path}: rule '{name}' is not defined") from None

    def device(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"{self.path}: device '{kind}' is not defined") from None

    def snap(self, value):
        """Round a length in nm up to the kit grid."""
        return -(-int(round(value)) // self.grid) * self.grid


def load_kit(name, kit_dir=KIT_DIR):
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}' (known: {', '.join(KNOWN_KITS)})")
    path = Path(kit_dir) / f"{name}.yaml"
    if not path.is_file():
        raise KitError(f"kit '{name}' has no kit file {path}")
    with open(path) as stream:
        data = yaml.safe_load(stream)
    try:
        return Kit(name=data["kit"], grid=int(data["grid"]),
                   backend=data["backend"], rules=data["rules"],
                   devices=data["devices"],
                   magic_layers=data.get("magic_layers", {}),
                   magic_contacts=data.get("magic_contacts", {}),
                   gds_layers=data["gds_layers"], path=path)
    except (KeyError, TypeError) as error:
        raise KitError(f"{path}: missing key {error}") from None
