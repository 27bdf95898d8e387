# Fault patches

Each fault of the statement of work is a patch here, applied by signoff to a copy of the project through a `[[fault]]` entry. Its first lines say that it is a deliberate test bug. None is written yet.
