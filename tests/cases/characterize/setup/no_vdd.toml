[[corner]]
name = "typ"
process = "tt"
temp = 25
