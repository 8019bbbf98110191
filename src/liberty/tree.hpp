// Liberty syntax tree: groups, simple and complex attributes in file order
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <variant>
#include <vector>

namespace fl::liberty {

// what() reads "FILE:LINE: message", or "FILE: message" when no line applies (line 0)
struct Error : std::runtime_error {
  Error(std::string file, int line, const std::string& message);

  std::string file;
  int line = 0;
  std::string message;
};

struct Value {
  std::string text;
  bool quoted = false;
};

struct Attribute {
  std::string name;
  std::vector<Value> values;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<std::variant<Attribute, Group>> children;
  std::string file;
  int line = 0;

  // queries
  const Attribute* attribute(std::string_view name) const;
  std::optional<std::string> simple(std::string_view name) const;
  double number(std::string_view name) const;
  std::vector<const Group*> groups(std::string_view type) const;
  std::vector<Group*> groups(std::string_view type);
  const Group* group(std::string_view type, std::string_view name) const;
  Group* group(std::string_view type, std::string_view name);

  // edits
  // set_simple and set_complex replace the first attribute of that name where it stands,
  // so repeated complex attributes (fanout_length) keep their later copies.
  void set_simple(std::string name, std::string text, bool quoted);
  void set_complex(std::string name, std::vector<Value> values);
  // The reference is invalidated by the next edit of this group's children.
  Group& add_group(std::string type, std::vector<std::string> names);
  void remove_groups(std::string_view type);

  // "cell (sg13g2_inv_1)", for messages
  std::string label() const;
};

// Compares types, names, the kind and name of every attribute and its value texts,
// with children in order. Quoting, file and line are ignored.
bool operator==(const Attribute& left, const Attribute& right);
bool operator!=(const Attribute& left, const Attribute& right);
bool operator==(const Group& left, const Group& right);
bool operator!=(const Group& left, const Group& right);

// strtod over the whole text; false for empty, partial, infinite or NaN text
bool parse_number(std::string_view text, double& result);

}  // namespace fl::liberty
