"""Kit rule table and layer numbers"""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

from esmaj import kit


class RuleError(RuntimeError):
    pass


class RuleTable:
    """Rule values by name from the kit's rule table, in um"""

    def __init__(self, path=None):
        self.path = path if path is not None else kit.kit_file(kit.RULE_TABLE)

        # Read the table
        try:
            with open(self.path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise RuleError("rule table %s cannot be read: %s" % (self.path, error)) from error
        rules = data.get("drc_rules") if isinstance(data, dict) else None
        if not isinstance(rules, dict):
            raise RuleError("rule table %s has no drc_rules group" % self.path)
        self.rules = rules
        self.used = set()

    def um(self, name):
        # Look up one rule and refuse anything that is not a finite number
        if name not in self.rules:
            raise RuleError("rule %s is missing from the rule table %s" % (name, self.path))
        value = self.rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError("rule %s in %s is not a number: %r" % (name, self.path, value))
        self.used.add(name)
        return float(value)

    def nm(self, name):
        # Rule value in database units of 1 nm
        return int(round(self.um(name) * 1000))


class LayerTable:
    """Layer numbers by the kit's layer and purpose names"""

    def __init__(self, path=None):
        self.path = path if path is not None else kit.kit_file(kit.LAYER_PROPERTIES)
        self.layers = {}

        # Read name and source of every layer entry
        try:
            root = ElementTree.parse(self.path).getroot()
        except (OSError, ElementTree.ParseError) as error:
            raise RuleError("layer table %s cannot be read: %s" % (self.path, error)) from error
        for entry in root.iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source:
                continue
            match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
            if match:
                self.layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        if not self.layers:
            raise RuleError("layer table %s lists no layers" % self.path)

    def __call__(self, layer, purpose="drawing"):
        name = "%s.%s" % (layer, purpose)
        if name not in self.layers:
            raise RuleError("layer %s is missing from the layer table %s" % (name, self.path))
        return self.layers[name]
