import json

from kit import load_json

MODELS = {  # terminals of every kit model a record may name
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("PLUS", "MINUS"),
}
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")

RECORD_KEYS = ("written_by", "cell", "ports", "devices", "instances")
DEVICE_KEYS = ("name", "model", "terminals", "w_nm", "l_nm")
INSTANCE_KEYS = ("name", "cell", "nets")


class RecordError(Exception):
    pass


class Record:
    """A device record of one cell, as written by todampsizer netlist, checked before anything is drawn."""

    def __init__(self, path, cell):
        self.path = path
        try:
            with open(path) as file:
                text = load_json(file)
        except OSError as error:
            self.fail(f"cannot be read: {error.strerror}")
        except ValueError as error:
            self.fail(f"is not JSON: {error}")

        self.keys(text, RECORD_KEYS, "the record")
        self.text(text["written_by"], "written_by")
        if text["cell"] != cell:
            self.fail(f"describes cell {text['cell']!r}, not {cell}")
        self.cell = cell

        self.ports = self.names(text["ports"], "ports")
        if not self.ports:
            self.fail("lists no port")

        if not isinstance(text["devices"], list):
            self.fail("devices is not a list")
        self.devices = {}
        for entry in text["devices"]:
            device = self.device(entry)
            if device["name"] in self.devices:
                self.fail(f"lists device {device['name']} twice")
            self.devices[device["name"]] = device

        if not isinstance(text["instances"], list):
            self.fail("instances is not a list")
        self.instances = {}
        for entry in text["instances"]:
            instance = self.instance(entry)
            if instance["name"] in self.instances:
                self.fail(f"lists instance {instance['name']} twice")
            self.instances[instance["name"]] = instance

        nets = {net for device in self.devices.values() for net in device["terminals"].values()}
        nets |= {net for instance in self.instances.values() for net in instance["nets"].values()}
        for port in self.ports:
            if port not in nets:
                self.fail(f"port {port} is on no device or instance")

    def fail(self, message):
        raise RecordError(f"{self.path}: {message}")

    # FIELDS
    def keys(self, entry, wanted, what):
        if not isinstance(entry, dict):
            self.fail(f"{what} is not an object")
        missing = [key for key in wanted if key not in entry]
        if missing:
            self.fail(f"missing from {what}: {', '.join(missing)}")
        unknown = sorted(set(entry) - set(wanted))
        if unknown:
            self.fail(f"unknown in {what}: {', '.join(unknown)}")

    def text(self, value, what):
        if not isinstance(value, str) or not value:
            self.fail(f"{what} is not a name")
        return value

    def names(self, value, what):
        if not isinstance(value, list):
            self.fail(f"{what} is not a list")
        for name in value:
            self.text(name, f"an entry of {what}")
        if len(set(value)) != len(value):
            self.fail(f"{what} lists a name twice")
        return list(value)

    def size(self, value, what):
        """A size in whole nm: JSON integers only, so 1.0, 1.5, "1" and true are all refused."""
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            self.fail(f"{what} is {json.dumps(value)}, not a positive whole number")
        return value

    def device(self, entry):
        name = entry.get("name") if isinstance(entry, dict) else None
        what = f"device {name}" if isinstance(name, str) else "a device"
        model = entry.get("model") if isinstance(entry, dict) else None
        if isinstance(model, str) and model not in MODELS:
            self.fail(f"{what} has the unknown model {model!r}")
        transistor = model in TRANSISTORS
        self.keys(entry, DEVICE_KEYS + (("fingers",) if transistor else ()), what)
        self.text(name, "the name of a device")
        self.text(model, f"the model of {what}")
        self.keys(entry["terminals"], MODELS[model], f"the terminals of {what}")
        for terminal, net in entry["terminals"].items():
            self.text(net, f"terminal {terminal} of {what}")
        device = dict(entry, terminals=dict(entry["terminals"]))
        for key in ("w_nm", "l_nm") + (("fingers",) if transistor else ()):
            self.size(entry[key], f"{key} of {what}")
        return device

    def instance(self, entry):
        name = entry.get("name") if isinstance(entry, dict) else None
        what = f"instance {name}" if isinstance(name, str) else "an instance"
        self.keys(entry, INSTANCE_KEYS, what)
        self.text(name, "the name of an instance")
        self.text(entry["cell"], f"the cell of {what}")
        if not isinstance(entry["nets"], dict) or not entry["nets"]:
            self.fail(f"the nets of {what} are not an object of port and net")
        for port, net in entry["nets"].items():
            self.text(net, f"the net on port {port} of {what}")
        return dict(entry, nets=dict(entry["nets"]))

    # LOOKUPS
    def get(self, name, model):
        """The device name, which must be of model."""
        if name not in self.devices:
            self.fail(f"has no device {name}")
        device = self.devices[name]
        if device["model"] != model:
            self.fail(f"device {name} is a {device['model']}, where the layout draws a {model}")
        return device

    def of_model(self, model):
        return [device for device in self.devices.values() if device["model"] == model]

    def net(self, terminal):
        """The net on a terminal written as DEVICE.TERMINAL or INSTANCE.PIN."""
        name, pin = terminal.split(".")
        if name in self.instances:
            if pin not in self.instances[name]["nets"]:
                self.fail(f"instance {name} has no pin {pin}")
            return self.instances[name]["nets"][pin]
        if name not in self.devices:
            self.fail(f"has no device {name}")
        return self.devices[name]["terminals"][pin]

    def roles(self, joined):
        """The net of every role of a floorplan, given as role: terminals that it joins by metal."""
        nets = {}
        for role, terminals in joined.items():
            found = {self.net(terminal) for terminal in terminals}
            if len(found) > 1:
                self.fail(f"{', '.join(terminals)} are on {', '.join(sorted(found))}, where the floorplan joins them")
            nets[role] = found.pop()
        for role, net in nets.items():
            shared = [other for other in nets if other != role and nets[other] == net]
            if shared:
                self.fail(f"net {net} is both {role} and {shared[0]}, which the floorplan keeps apart")
        return nets

    def label(self, drawing, nets, places):
        """A pin on every port, at the place of the role whose net it is."""
        roles = {net: role for role, net in nets.items()}
        for port in self.ports:
            if roles.get(port) not in places:
                self.fail(f"port {port} has no pin in the floorplan")
            metal, box = places[roles[port]]
            drawing.pin(metal, port, *box)
