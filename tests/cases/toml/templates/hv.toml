# a template cut after its first equals sign
name =