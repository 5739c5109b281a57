# Design files of the sizing tests

`good.toml` is a small valid design file: the 3.4 pF design with one crossing.
The tests derive the garbled cases from it by changing one field each.
