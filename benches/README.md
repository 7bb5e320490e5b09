# Testbenches

The testbenches that signoff runs on the extracted cells are kept here as plain ngspice decks with control scripts, with their own small post scripts where a figure needs one. They share no code with the sizing tool and never import it, so that a mistake in the tool's view of the circuit cannot hide in the sign-off view. A test fails if a file here names the package.

No testbench has been written yet. The discharge testbench is the first one planned.
