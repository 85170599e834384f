* The made-up feeds above use no inductor2.
