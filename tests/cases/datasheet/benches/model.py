from calgray import model

print(model.COMPARATORS)
