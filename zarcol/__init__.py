# Zarcol cell library tools
