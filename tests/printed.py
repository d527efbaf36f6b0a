def parse_figures(text):
    """The 'name = number' lines that a measurement entry prints."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures
