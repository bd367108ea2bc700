import importlib

from finmatch.kit.base import KitError  # noqa: F401

KITS = {"sky130": "finmatch.kit.sky130"}


def get_kit(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}', known kits: {known}")
    return importlib.import_module(KITS[name]).KIT
