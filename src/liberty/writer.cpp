#include "liberty/writer.hpp"

#include <fstream>
#include <stdexcept>
#include <system_error>

namespace fl::liberty {

namespace {

bool can_stand_bare(std::string_view text)
{
  if (text.empty())
    return false;
  for (char c : text) {
    switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
      return false;
    default:
      break;
    }
  }
  return text.find("/*") == std::string_view::npos && text.find("//") == std::string_view::npos;
}

void check_quotable(std::string_view text)
{
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '\n')
      throw std::invalid_argument("Liberty string holds a newline: " + std::string(text));
    if (text[i] == '"')
      throw std::invalid_argument("Liberty string holds an unescaped quote: " + std::string(text));
    if (text[i] == '\\') {
      if (i + 1 >= text.size())
        throw std::invalid_argument("Liberty string ends in a backslash: " + std::string(text));
      ++i;
      if (text[i] == '\n')
        throw std::invalid_argument("Liberty string holds a newline: " + std::string(text));
    }
  }
}

// A group name that starts with a digit is quoted, so no reader takes it for a number.
bool name_can_stand_bare(std::string_view text)
{
  return can_stand_bare(text) && !(text.front() >= '0' && text.front() <= '9');
}

void check_keyword(std::string_view text)
{
  if (!can_stand_bare(text))
    throw std::invalid_argument("not a Liberty attribute or group name: '" + std::string(text) + "'");
}

void append_text(std::string& out, std::string_view text, bool quoted)
{
  if (!quoted && can_stand_bare(text)) {
    out += text;
    return;
  }
  check_quotable(text);
  out += '"';
  out += text;
  out += '"';
}

void append_value(std::string& out, const Value& value)
{
  append_text(out, value.text, value.quoted);
}

// A statetable row ends at a comma. The line is broken after every comma that a blank
// follows, and the blanks open the next line, so reading it back gives the same text.
void append_state_table(std::string& out, std::string_view text)
{
  check_quotable(text);
  out += '"';
  for (std::size_t i = 0; i < text.size(); ++i) {
    out += text[i];
    if (text[i] == ',' && i + 1 < text.size() && (text[i + 1] == ' ' || text[i + 1] == '\t'))
      out += "\\\n";
  }
  out += '"';
}

void append_indent(std::string& out, int depth)
{
  out.append(static_cast<std::size_t>(depth) * 2, ' ');
}

void append_attribute(std::string& out, const Attribute& attribute, int depth)
{
  check_keyword(attribute.name);
  append_indent(out, depth);
  out += attribute.name;

  if (!attribute.complex) {
    if (attribute.values.size() != 1)
      throw std::invalid_argument("simple attribute " + attribute.name + " needs exactly one value");
    out += " : ";
    if (attribute.name == "table" && attribute.values.front().quoted)
      append_state_table(out, attribute.values.front().text);
    else
      append_value(out, attribute.values.front());
    out += ";\n";
    return;
  }

  if (attribute.name == "values" && !attribute.values.empty()) {
    out += " ( \\\n";
    for (std::size_t i = 0; i < attribute.values.size(); ++i) {
      append_indent(out, depth + 1);
      append_value(out, attribute.values[i]);
      out += i + 1 < attribute.values.size() ? ", \\\n" : " \\\n";
    }
    append_indent(out, depth);
    out += ");\n";
    return;
  }

  out += " (";
  for (std::size_t i = 0; i < attribute.values.size(); ++i) {
    if (i > 0)
      out += ", ";
    append_value(out, attribute.values[i]);
  }
  out += ");\n";
}

void append_group(std::string& out, const Group& group, int depth)
{
  check_keyword(group.type);
  append_indent(out, depth);
  out += group.type;
  out += " (";
  for (std::size_t i = 0; i < group.names.size(); ++i) {
    if (i > 0)
      out += ", ";
    append_text(out, group.names[i], !name_can_stand_bare(group.names[i]));
  }
  out += ") {\n";

  for (const auto& child : group.children) {
    if (const auto* attribute = std::get_if<Attribute>(&child))
      append_attribute(out, *attribute, depth + 1);
    else
      append_group(out, std::get<Group>(child), depth + 1);
  }

  append_indent(out, depth);
  out += "}\n";
}

void append_header(std::string& out, std::string_view comment)
{
  if (comment.empty())
    return;
  if (comment.find("*/") != std::string_view::npos)
    throw std::invalid_argument("header comment holds '*/'");

  out += "/*\n";
  std::size_t start = 0;
  while (start <= comment.size()) {
    std::size_t end = comment.find('\n', start);
    if (end == std::string_view::npos)
      end = comment.size();
    std::string_view line = comment.substr(start, end - start);
    if (!line.empty()) {
      out += "  ";
      out += line;
    }
    out += '\n';
    if (end == comment.size())
      break;
    start = end + 1;
  }
  out += "*/\n";
}

std::string render(const Group& root, std::string_view header_comment)
{
  std::string out;
  out.reserve(1 << 20);
  append_header(out, header_comment);
  append_group(out, root, 0);
  return out;
}

}  // namespace

void write(const Group& root, std::ostream& out, std::string_view header_comment)
{
  std::string text = render(root, header_comment);
  out.write(text.data(), static_cast<std::streamsize>(text.size()));
}

void write_file_atomic(const Group& root, const std::filesystem::path& path, std::string_view header_comment)
{
  std::string text = render(root, header_comment);

  std::filesystem::path temporary = path;
  temporary += ".tmp";
  {
    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    if (!stream)
      throw Error(temporary.string(), 0, "cannot create file");
    stream.write(text.data(), static_cast<std::streamsize>(text.size()));
    stream.close();
    if (!stream) {
      std::error_code ignored;
      std::filesystem::remove(temporary, ignored);
      throw Error(temporary.string(), 0, "cannot write file");
    }
  }

  std::error_code status;
  std::filesystem::rename(temporary, path, status);
  if (status) {
    std::error_code ignored;
    std::filesystem::remove(temporary, ignored);
    throw Error(path.string(), 0, "cannot replace file: " + status.message());
  }
}

}  // namespace fl::liberty
