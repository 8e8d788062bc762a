# comments only
