def lef_pins(text):
    """Rectangles of every PIN, in nm, in the order of the LEF."""
    pins, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = []
        elif words[:1] == ["END"] and words[1:] == [name]:
            name = None
        elif name and words[:1] == ["RECT"]:
            pins[name].append(tuple(round(float(v) * 1000) for v in words[1:5]))
    return pins
