from finmatch.geometry import centred


class Router:
    """Rectangles of metal and vias with their nets."""

    def __init__(self, kit):
        self.kit = kit
        self.shapes = []        # (layer, rect, net)

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, rect, net))
        return rect

    def via1(self, cx2, cy2, net):
        """A via1 at a doubled centre, with its metal1 and metal2 pads."""
        kit = self.kit
        size = kit.rule("via1.size")
        self.add("via1", centred(cx2, cy2, size, size), net)
        for metal in ("metal1", "metal2"):
            self.add(metal, centred(cx2, cy2, size + 2 * kit.rule(f"{metal}.via1_enclosure"),
                                    size + 2 * kit.rule(f"{metal}.via1_enclosure_end")), net)

    def via2(self, cx2, cy2, net):
        kit = self.kit
        size = kit.rule("via2.size")
        self.add("via2", centred(cx2, cy2, size, size), net)
        self.add("metal2", centred(cx2, cy2, size + 2 * kit.rule("metal2.via2_enclosure"),
                                   size + 2 * kit.rule("metal2.via2_enclosure_end")), net)

    def draw(self, cell):
        for layer, rect, _ in self.shapes:
            cell.add(layer, rect)
