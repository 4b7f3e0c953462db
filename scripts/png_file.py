import io

from PIL import Image

COLOURS = 96                 # a palette this size keeps anti-aliased lines smooth at a third of the RGBA size


def save(figure, path, software):
    """The figure as a palette PNG, to keep the committed plots small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", facecolor="white")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(COLOURS, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True, pnginfo=_software(software))


def _software(name):
    from PIL import PngImagePlugin

    info = PngImagePlugin.PngInfo()
    info.add_text("Software", name)
    return info
