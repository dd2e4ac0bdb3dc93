import json
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path


class TechError(Exception):
    pass


@dataclass
class Tech:
    layers: dict
    rules: dict

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"layer {name} is not in the kit's layer properties") from None

    def rule(self, name):
        try:
            return float(self.rules[name])
        except (KeyError, ValueError):
            raise TechError(f"rule {name} is not in the kit's technology parameters") from None


def load(kit_root):
    klayout = Path(kit_root) / "libs.tech" / "klayout"
    properties = klayout / "tech" / "sg13g2.lyp"
    parameters = klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    for path in (properties, parameters):
        if not path.is_file():
            raise TechError(f"{path}: not found")
    layers = {}
    try:
        for entry in ElementTree.parse(properties).getroot().iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if name and source and "/" in source:
                number, datatype = source.split("@")[0].split("/")
                layers[name] = (int(number), int(datatype))
    except (ElementTree.ParseError, ValueError) as error:
        raise TechError(f"{properties}: unreadable layer properties: {error}") from None
    try:
        rules = json.loads(parameters.read_text())["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise TechError(f"{parameters}: unreadable technology parameters: {error}") from None
    return Tech(layers, rules)
