"""The independent bench: every reported figure and every Liberty entry type measured again by
ngspice decks written here, apart from the characterizer (silink.characterize), and compared with
what the tables and the Liberty files say (gates.CROSSCHECK). Nothing here imports the
characterizer or a library's cells: it reads the reports, the Liberty text and the extracted
netlists, and the definitions of the README's table of figures."""
