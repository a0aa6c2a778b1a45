# Pin shapes of the routed GDS

import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import pin_shapes  # noqa: E402


def write_layout(path, pins, labels, cells=("sequencer",)):
    layout = db.Layout()
    layout.dbu = 0.001
    tops = [layout.create_cell(name) for name in cells]
    top = tops[0]
    for (number, purpose), box in pins:
        top.shapes(layout.layer(number, purpose)).insert(db.Box(*box))
    for (number, purpose), text in labels:
        top.shapes(layout.layer(number, purpose)).insert(db.Text(text, db.Trans(10, 10)))
    layout.write(path)


def read_shapes(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            key = (info.layer, info.datatype)
            item = shape.text_string if shape.is_text() else str(shape.box)
            shapes.setdefault(key, []).append(item)
    return shapes


class PinShapesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.source = os.path.join(self.folder.name, "routed.gds")
        self.target = os.path.join(self.folder.name, "pins.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_pins_copied_to_their_own_metal(self):
        print("pin_shapes: pins on met2 and met3, two bus labels")
        write_layout(self.source,
                     [((69, 16), (0, 0, 140, 480)), ((70, 16), (0, 900, 480, 1040)),
                      ((70, 16), (0, 2000, 480, 2140))],
                     [((69, 5), "word[0]"), ((70, 5), "word[1]"), ((70, 5), "clk")])
        cell, added, renamed = pin_shapes.add_pin_metal(self.source, self.target)
        shapes = read_shapes(self.target)
        self.assertEqual((cell, added, renamed), ("sequencer", {"met2": 1, "met3": 2}, 2))
        self.assertEqual(shapes[(69, 20)], ["(0,0;140,480)"])
        self.assertEqual(sorted(shapes[(70, 20)]), ["(0,2000;480,2140)", "(0,900;480,1040)"])
        self.assertNotIn((68, 20), shapes)
        self.assertEqual(shapes[(69, 5)], ["word_0"])
        self.assertEqual(sorted(shapes[(70, 5)]), ["clk", "word_1"])
        self.assertEqual(len(shapes[(69, 16)]), 1)

    def test_no_pin_shape_fails(self):
        print("pin_shapes: labels but no pin shape")
        write_layout(self.source, [((69, 20), (0, 0, 140, 480))], [((69, 5), "clk")])
        with self.assertRaisesRegex(ValueError, "no pin shape"):
            pin_shapes.add_pin_metal(self.source, self.target)
        self.assertFalse(os.path.exists(self.target))

    def test_two_top_cells_fail(self):
        print("pin_shapes: two top cells")
        write_layout(self.source, [((69, 16), (0, 0, 140, 480))], [], cells=("sequencer", "stray"))
        with self.assertRaisesRegex(ValueError, "2 top cells"):
            pin_shapes.add_pin_metal(self.source, self.target)

    def test_missing_file_fails(self):
        print("pin_shapes: missing GDS")
        status = pin_shapes.main([os.path.join(self.folder.name, "absent.gds"), self.target])
        self.assertEqual(status, 1)
        self.assertFalse(os.path.exists(self.target))


if __name__ == "__main__":
    unittest.main()
