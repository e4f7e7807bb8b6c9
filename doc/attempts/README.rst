Attempts at missed limits
=========================

Each file here records one attempt at a limit that a run missed: what was changed, the run that
measured it, and the figure. A row that stays unmet in signoff/pending cites its attempts by file
name. "Working copy" means a copy of the project's tree with the change applied, simulated with
``signoff sim`` on the named bench and corner; the change itself went into the design only where
the record says so.
